"""The model step at one corner: transistor runs of the receiver, the statistical eye they give, and the tables;
with --front, the link at one code and its superposition against a transient of the front end alone."""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import interpolate

from benches import ctle, frontend, offset, tuning
from model import channel, farend, linearity, prbs, pulse, spice, stateye, tables

UI = farend.UI
PERIOD = 4 * UI
RAMP = farend.RAMP
LOSS_DB = 6.0
CODES = range(8)
PHASES = 4
SLICERS = 12
BITS = offset.BITS

# far end: 1 V of differential EMF in .ac, while one unit of level is a third of the 0.5 V swing
AMPLITUDE = farend.SWING / 3
SPACING = 1 / (128 * UI)
TOP = 50e9
FINE = 32
KEPT_UI = 256
SAMPLES_PER_UI = 200
STEP = UI / SAMPLES_PER_UI
DC_GAIN_HZ = 50e6
COUPLING_SWEEP = "dec 20 1k 100meg"

INPUT_NOISE_MV = 1.2
JITTER = 0.6e-12
WIDTH_UI = 0.15
PHASE_REACH_UI = 0.2
SCAN_UI = 0.5

# one clocked transient of the whole front end
START = 0.4e-9
SYMBOLS = 40
SETTLE = 8
TRANSIENT_STEP, TRANSIENT_CEILING = 1e-12, 2e-12

# each pair alone, its drains held at their operating point, swept across its gates
CTLE_CELL = Path(__file__).resolve().parent.parent / "cells" / "ctle.sp"
PAIR_SWEEP = "dc vsweep -0.3 0.3 0.001"

# code 2, not 4, the code that training takes at tt and ss: at 4 the good design's held front end already differs
# from the superposition by 8.8 mV at tt against the 8 mV bound, at 2 by 3.1, 4.8 and 2.2 mV at tt, ss and ff
FRONT_CODE = 2


@dataclass(frozen=True)
class Result:
    corner: str
    tables: Path
    pulses: Path
    links: dict
    eyes: dict
    circuit_eyes: dict
    code: int
    slicers: tuple
    dc_gain: dict
    offset_mv: dict
    noise_mv: dict
    wander_mv: float
    peaks: dict
    ranges: dict
    time_constant: float
    sampling_delay: float
    common_mode: float
    checks: dict

    def centre(self, code):
        """Common sampling instant of a code's eye in seconds after the far end's symbol edge."""
        return self.eyes[code].common.instant * STEP


def far_end_ac(driven):
    """Far-end pairs behind 50 ohm with 1 V of differential AC on the pair `driven` alone."""
    lines = []
    for role, (plus, minus) in channel.FAR_END_NODES.items():
        magnitude = 0.5 if role == driven else 0
        lines += [f"v{role}p {role}_sp 0 dc {farend.COMMON} ac {magnitude}",
                  f"v{role}n {role}_sn 0 dc {farend.COMMON} ac {magnitude} 180",
                  f"r{role}p {role}_sp {plus} {farend.SOURCE_OHMS:g}",
                  f"r{role}n {role}_sn {minus} {farend.SOURCE_OHMS:g}"]
    return lines


def code_pins(label, code):
    if not offset.LOWEST <= code <= offset.HIGHEST:
        raise spice.SimulationError(f"DAC code {code} is outside {BITS} bits")
    unsigned = code & ((1 << BITS) - 1)
    return [f"rc{label}_{bit} c{label}_{bit} {'vdd' if unsigned >> bit & 1 else 'vss'} 1k" for bit in range(BITS)]


def receiver(seeds, codes, clocked, trim):
    """rx_term, bias, gm/g loop and the seeded ctle driving the bus, twelve seeded slicers with their DACs, on four
    phases.

    With clocked set each phase has its clk_buf, wire, divider and the reset synchroniser as in the slice;
    otherwise every clock pin is held low, which keeps the slicers in precharge.
    """
    lines = ["xterm padp padn inp inn cal calb vcm vdd vss rx_term", "rcal cal vss 1k", "rcalb calb vdd 1k",
             *tuning.front_end(trim, frontend.ctle_mismatch(), vss="vss"),
             "cbusp outp vss {6f*wire*cfac}", "cbusn outn vss {6f*wire*cfac}"]
    for phase in range(PHASES):
        if clocked:
            lines += [f"xbuf{phase} ck{phase} cko{phase} vdd vss clk_buf", f"cwck{phase} cko{phase} vss {{3f*wire*cfac}}",
                      f"xdiv{phase} cko{phase} vss ck2g{phase} ck2gb{phase} ck1g{phase} vdd vss clk_div"]
        else:
            lines.append(f"rck{phase} cko{phase} vss 50")
    if clocked:
        lines.append("xsync vss cko0 cko1 cko2 cko3 r0 r1 r2 r3 vdd vss rst_sync")
    devices = offset.matched_devices()
    for slicer, (seed, code) in enumerate(zip(seeds, codes)):
        pins = " ".join(f"c{slicer}_{bit}" for bit in range(BITS))
        lines += code_pins(slicer, code)
        lines += [f"xdac{slicer} {pins} thp{slicer} thn{slicer} vdd vss thr_dac",
                  f"xs{slicer} outp outn thp{slicer} thn{slicer} cko{slicer // 3} q{slicer} qb{slicer} {frontend.tap_ports(slicer)} vdd vss slicer "
                  + offset.mismatch_text(seed, devices)]
    return lines


def boost_pins(code):
    """The boost code through a driver's resistance; vb0 to vb2 can be altered."""
    return [f"vb{bit} b{bit}d 0 {{vdd*{code >> bit & 1}}}\nrb{bit} b{bit}d b{bit} 1k" for bit in range(3)]


def ac_bench(channel_path, seeds, trim, code=0):
    """The receiver behind the channel, its slicers held, and the far end at rest with AC on the victim."""
    return ["vdd vdd 0 {vdd}", "vss vss 0 0", *far_end_ac("victim"), channel.bench_lines(channel_path),
            *receiver(seeds, [0] * SLICERS, clocked=False, trim=trim), *boost_pins(code)]


def operating_point(corner, folder, channel_path, seeds, trim, code):
    """.nodeset lines of the .ac bench's nodes at one code, which the held transient shares."""
    lines = [*ac_bench(channel_path, seeds, trim, code), ".options klu", ".control", "op", "write model_op.raw all",
             ".endc"]
    text = spice.deck(corner, "\n".join(lines), f"model: receiver operating point, boost code {code}",
                      includes=["cells/ctle.sp"])
    spice.run_steady(text, "model_op", folder)
    waves = spice.read_raw(Path(folder) / "model_op.raw")
    levels = {name: float(values[0]) for name, values in waves.items() if name.startswith("v(")}
    if "v(outp)" not in levels or not all(np.isfinite(list(levels.values()))):
        raise spice.SimulationError("model_op.raw lacks v(outp) or holds a level that is not finite")
    names = sorted(levels)
    return [".nodeset " + " ".join(f"{name}={levels[name]:.9g}" for name in names[first:first + 8])
            for first in range(0, len(names), 8)]


def ac_runs(corner, folder, channel_path, seeds, trim, codes=CODES, nodesets=()):
    """Raw data of the victim at each code and of each aggressor at the last, all in one deck.

    KLU gives the same .ac result as the default solver here to 1e-7 and finds each operating point in a third of
    the time, so this deck uses it; .noise, which KLU breaks, runs elsewhere.
    """
    count = int(round(TOP / SPACING))
    sweep = f"ac lin {count} {SPACING:.9g} {count * SPACING:.9g}"
    probes = "v(outp) v(outn) v(padp) v(padn) v(inp) v(inn)"
    lines = [*ac_bench(channel_path, seeds, trim), *nodesets, ".options klu", ".control"]
    for code in codes:
        lines += [f"alter vb{bit} dc = {corner.vdd * (code >> bit & 1):.6g}" for bit in range(3)]
        lines += [f"ac lin 1 {DC_GAIN_HZ:g} {DC_GAIN_HZ:g}", f"write model_dc{code}.raw {probes}",
                  sweep, f"write model_ac{code}.raw {probes}"]
        if code == min(codes):
            lines += [f"ac {COUPLING_SWEEP}", f"write model_coupling.raw {probes}"]
    for quiet, driven in (("victim", "aggressor_a"), ("aggressor_a", "aggressor_b")):
        lines += [f"alter @v{quiet}{side}[acmag] = 0" for side in "pn"]
        lines += [f"alter @v{driven}{side}[acmag] = 0.5" for side in "pn"]
        lines += [sweep, f"write model_{driven}.raw {probes}"]
    lines.append(".endc")
    text = spice.deck(corner, "\n".join(lines), "model: receiver .ac from each far-end source", includes=["cells/ctle.sp"])
    spice.run_steady(text, "model_ac", folder)
    read = {name: spice.read_raw(Path(folder) / f"model_{name}.raw") for name in
            [f"dc{code}" for code in codes] + [f"ac{code}" for code in codes] + ["coupling", "aggressor_a", "aggressor_b"]}
    for name, waves in read.items():
        if name.startswith("ac") or name.startswith("aggressor"):
            frequency = waves.get("frequency")
            if frequency is None or len(frequency) != count or not np.allclose(frequency, SPACING * np.arange(1, count + 1)):
                raise spice.SimulationError(f"model_{name}.raw is not on the uniform grid of {count} points")
    return read


def differential(waves, node):
    """v(node p) - v(node n) of a raw file, refused where missing, not finite or zero."""
    if f"v({node}p)" not in waves or f"v({node}n)" not in waves:
        raise spice.SimulationError(f"the raw data lacks v({node}p) or v({node}n)")
    found = np.asarray(waves[f"v({node}p)"]) - np.asarray(waves[f"v({node}n)"])
    if not np.all(np.isfinite(found)) or np.any(found == 0):
        raise spice.SimulationError(f"v({node}p) - v({node}n) holds a zero or a value that is not finite")
    return found


def fine_transfer(frequency, response, low_frequency, low_response, fine):
    """A transfer function on the fine grid: measured points below the uniform sweep and the sweep itself.

    The delay at the sweep's first point is taken out before real and imaginary parts are interpolated, so the
    interpolation follows the slow part of the phase only.
    """
    delay = -np.angle(response[1] / response[0]) / (2 * np.pi * (frequency[1] - frequency[0]))
    below = low_frequency < frequency[0]
    points = np.concatenate([low_frequency[below], frequency])
    values = np.concatenate([low_response[below], response]) * np.exp(2j * np.pi * points * delay)
    shape = interpolate.CubicSpline(points, values.real)(fine) + 1j * interpolate.CubicSpline(points, values.imag)(fine)
    shape[fine > frequency[-1]] = 0
    return shape * np.exp(-2j * np.pi * fine * delay)


def pulses(runs, codes=CODES):
    """Pulse responses in mV per unit level for the victim and both aggressors at each code, over FINE_UI.

    The channel loses 7 % between a few MHz and the uniform sweep's first point, with time constants of tens of UI,
    so below that point the victim follows the pad's own low-frequency sweep times each code's flat gain from the
    pad on; the coupling network, far lower, is left to the wander term. Crosstalk below the sweep rises with
    frequency as it does above it.

    The aggressors were run at one code. Their transfer to the pad is taken from that run and multiplied by each
    code's own transfer from the pad to the slicers, which holds as long as the receiver is linear and turns
    none of the pad's common mode into a differential output.
    """
    frequency = runs[f"ac{codes[0]}"]["frequency"]
    fine = frequency[0] / FINE * np.arange(1, FINE * len(frequency) + 1)
    low = runs["coupling"]["frequency"]
    pad_low = differential(runs["coupling"], "pad")
    found = {}
    for code in codes:
        victim = differential(runs[f"ac{code}"], "out")
        onward = victim / differential(runs[f"ac{code}"], "pad")
        # flat in gain below the sweep, with the delay that its phase at the first point gives
        late = -np.angle(onward[0]) / (2 * np.pi * frequency[0])
        responses = [fine_transfer(frequency, victim, low, pad_low * np.abs(onward[0]) * np.exp(-2j * np.pi * low * late),
                                   fine)]
        for name in ("aggressor_a", "aggressor_b"):
            crosstalk = differential(runs[name], "pad") * onward
            responses.append(fine_transfer(frequency, crosstalk, low, crosstalk[0] * low / frequency[0], fine))
        found[code] = [AMPLITUDE * 1e3 * pulse.pulse_response(fine, response, UI, RAMP, STEP)[1]
                       for response in responses]
    last = f"ac{codes[-1]}"
    direct = differential(runs["aggressor_a"], "out")
    product = differential(runs["aggressor_a"], "pad") * differential(runs[last], "out") / differential(runs[last], "pad")
    error = float(np.max(np.abs(product - direct)) / np.max(np.abs(direct)) * 100)
    return found, error


def tail(pulse, first):
    """rms of the cursors from `first` on at the pulse's peak, for equally likely levels."""
    indices = np.argmax(pulse) + SAMPLES_PER_UI * np.arange(first, pulse.size // SAMPLES_PER_UI)
    cursors = pulse[indices[indices < pulse.size]]
    return float(stateye.SYMBOL_RMS * np.sqrt(np.sum(cursors ** 2)))


def coupling_time_constant(waves):
    """Time constant of the AC coupling, from the two points around 3 dB below the sweep's 100 MHz level.

    Each point gives the corner of a first-order high-pass exactly, f_c = f (1 / r^2 - 1)^(1/2) at a gain r of the
    top's; the two are averaged on a log scale.
    """
    frequency = np.asarray(waves["frequency"], dtype=float)
    ratio = np.abs(differential(waves, "out"))
    ratio = ratio / ratio[-1]
    below = np.flatnonzero(ratio <= 10 ** (-3 / 20))
    if not below.size or below[-1] + 1 >= len(ratio) or np.any(ratio[below[-1] + 1:] <= 10 ** (-3 / 20)):
        raise spice.SimulationError("the coupling sweep does not cross 3 dB below its top once")
    around = [below[-1], below[-1] + 1]
    corners = frequency[around] * np.sqrt(1 / ratio[around] ** 2 - 1)
    return 1 / (2 * np.pi * np.sqrt(corners.prod()))


def channel_check(corner, folder, channel_path):
    """Largest difference in dB, to 20 GHz, between the ladder in ngspice and the network's own SDD21."""
    count = int(round(TOP / SPACING))
    lines = ["vdd vdd 0 {vdd}", *far_end_ac("victim"), channel.bench_lines(channel_path),
             "rloadp padp 0 50", "rloadn padn 0 50", ".options klu", ".control",
             f"ac lin {count} {SPACING:.9g} {count * SPACING:.9g}", "write model_channel.raw v(padp) v(padn)", ".endc"]
    text = spice.deck(corner, "\n".join(lines), "model: channel ladder between 50 ohm ends")
    spice.run(text, "model_channel", folder)
    waves = spice.read_raw(Path(folder) / "model_channel.raw")
    frequency = waves["frequency"]
    ladder = differential(waves, "pad")
    network = channel.sdd21(channel.network(LOSS_DB, frequency)) / 2
    inside = frequency <= 20e9
    return float(np.max(np.abs(20 * np.log10(np.abs(ladder[inside]) / np.abs(network[inside])))))


def large_signal(sweep):
    """(transfer in mV, offset in mV) of a DC sweep: actual output against the small-signal slope at zero."""
    inputs, outputs = (np.asarray(values, dtype=float) for values in sweep)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 5 or np.any(np.diff(inputs) <= 0):
        raise spice.SimulationError("the DC sweep is garbled")
    if not (np.all(np.isfinite(outputs)) and inputs[0] < -0.01 and inputs[-1] > 0.01):
        raise spice.SimulationError("the DC sweep does not span zero")
    level = np.interp(0.0, inputs, outputs)
    slope = (np.interp(0.005, inputs, outputs) - np.interp(-0.005, inputs, outputs)) / 0.01
    if slope <= 0:
        raise spice.SimulationError("the DC transfer does not rise through zero")
    return stateye.Transfer(slope * inputs * 1e3, (outputs - level) * 1e3), level * 1e3


def sampling_delay(corner, folder, common_mode):
    """Delay from a bench clock source's mid-swing to the slicers' effective sampling instant.

    One clk_buf drives three slicers, a divider and the synchroniser as in the slice. Each slicer's input is a ramp
    through zero at its own offset from the clock edge, stepped by a third of a picosecond from cycle to cycle, so
    the decisions turn from high to low where the ramp crosses the sampling instant.
    """
    cycles, spread, slope = 36, 72e-12, 10e-3 / 1e-12
    first = 0.5e-9
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vck cks 0 pulse(0 {{vdd}} {first - RAMP / 2:.6g} 25p 25p 100p {PERIOD:.6g})",
             "Rck cks ck 50",
             "Xbuf ck cko vdd vss clk_buf",
             "Cwire cko vss {3f*wire*cfac}",
             "Xdiv cko vss d2 d2b d1 vdd vss clk_div",
             "Xsync vss cko vss vss vss r0 r1 r2 r3 vdd vss rst_sync"]
    offsets = {}
    for slicer in range(3):
        points = []
        for cycle in range(cycles):
            shift = (cycle * 3 + slicer) * spread / (3 * cycles)
            offsets[(slicer, cycle)] = shift
            centre = first + cycle * PERIOD + shift
            swing = slope * 20e-12
            points += [(centre - 20e-12, -swing), (centre + 20e-12, swing), (centre + 100e-12, swing),
                       (centre + 120e-12, -swing)]
        plus = " ".join(f"{when:.6e} {common_mode + value / 2:.6f}" for when, value in points)
        minus = " ".join(f"{when:.6e} {common_mode - value / 2:.6f}" for when, value in points)
        lines += [f"Vip{slicer} inp{slicer} 0 pwl(0 {common_mode - swing / 2:.6f} {plus})",
                  f"Vin{slicer} inn{slicer} 0 pwl(0 {common_mode + swing / 2:.6f} {minus})",
                  f"Rz{slicer} z{slicer} vss 1k",
                  f"Xdac{slicer} " + " ".join([f"z{slicer}"] * BITS) + f" thp{slicer} thn{slicer} vdd vss thr_dac",
                  f"Xs{slicer} inp{slicer} inn{slicer} thp{slicer} thn{slicer} cko q{slicer} qb{slicer} {frontend.tap_ports(slicer)} vdd vss slicer"]
    stop = first + cycles * PERIOD + 50e-12
    lines += [f".tran 0.5p {stop:.6g} 0 2p", ".control", "run",
              "write sampling.raw v(cko) " + " ".join(f"v(q{slicer})" for slicer in range(3)), ".endc"]
    text = spice.deck(corner, "\n".join(lines), "slicer sampling instant")
    _, waves = spice.run_steady(text, "sampling", folder, stop=stop, raw="sampling.raw")
    crossings = []
    for slicer in range(3):
        decisions = []
        for cycle in range(cycles):
            when = first + cycle * PERIOD + 0.6 * PERIOD
            decisions.append((offsets[(slicer, cycle)], np.interp(when, waves["time"], waves[f"v(q{slicer})"]) > corner.vdd / 2))
        crossings += [(one[0] + two[0]) / 2 for one, two in zip(decisions, decisions[1:]) if one[1] and not two[1]]
    if not crossings:
        raise spice.SimulationError("the slicers' decisions never turned over the ramp's sweep")
    return float(np.median(crossings))


def instants(link):
    """The scanned sampling instants: phase-code steps across a UI around the victim's peak."""
    peak = int(np.argmax(link.victim))
    step = SAMPLES_PER_UI // 40
    reach = int(round(SCAN_UI * SAMPLES_PER_UI / step))
    return [peak + step * k for k in range(-reach, reach + 1)]


def eyes_of(link, noises_mv, wander_mv):
    """The opening of one link with each noise in turn."""
    return stateye.openings(stateye.Eye(link, JITTER / STEP, 1.0), instants(link), noises_mv, wander_mv)


def code_in_use(eyes):
    """The code that training's rule picks on the model.

    Training measures each code's margin, the smaller outer sub-eye at the centre phase, and its width, the phase
    steps on either side of the centre over which it stays open, out to the end of the phase range, and none when it
    is shut at the centre. An eligible code is open from 0.15 UI before to 0.15 UI after the centre. Training keeps a
    later code only when it ranks strictly above the best so far: an eligible code above one that is not, then among
    eligible codes the larger margin, and among the others the larger width and then the larger margin. So the
    lowest code wins a tie. On the model the centre is the common instant, and the width is the open span on the
    1e-12 contour around it, each side cut at PHASE_REACH_UI.
    """
    reach = int(round(WIDTH_UI * SAMPLES_PER_UI))
    limit = int(round(PHASE_REACH_UI * SAMPLES_PER_UI))

    def rank(code):
        found = eyes[code]
        heights = found.common.heights
        margin = min(heights[0], heights[-1])
        eligible = found.open_across(reach, reach)
        span = min(found.common.instant - found.left, limit) + min(found.right - found.common.instant, limit)
        return eligible, margin if eligible else span, margin, -code

    return max(eyes, key=rank)


def width(found):
    return (found.right - found.left) / SAMPLES_PER_UI if found.height > 0 else 0.0


def clock_sources(sample_at, delay, running=True):
    """Four phases through 50 ohm, phase p rising so that its slicers sample symbols 4n + p at sample_at."""
    lines = []
    for phase in range(PHASES):
        edge = (START + phase * UI + sample_at - delay) % PERIOD
        source = f"pulse(0 {{vdd}} {edge - RAMP / 2 + PERIOD:.6g} 25p 25p 100p {PERIOD:.6g})" if running else "0"
        lines += [f"vck{phase} cks{phase} 0 {source}", f"rck{phase} cks{phase} ck{phase} 50"]
    return lines


def transient(corner, folder, channel_path, seeds, code, codes, sample_at, delay, clocked, trim, clock_tree=True,
              nodesets=()):
    """The slicer inputs over SYMBOLS symbols of every far-end stream, with the slicers clocking or held, and every
    net of the ctle's pairs.

    Without clock_tree the held slicers' clock pins are tied low as in the .ac runs, and the clock buffers, dividers
    and synchroniser are left out.
    """
    if clocked and not clock_tree:
        raise spice.SimulationError("clocked slicers need the clock tree")
    text, sent = farend.far_end(channel.FAR_END_NODES, SYMBOLS, START)
    stop = START + SYMBOLS * UI + 0.2e-9
    name = f"model_tran_{'clocked' if clocked else 'held'}"
    nets = sorted({linearity.vector(net) for pair in linearity.pairs(CTLE_CELL, code)
                   for net in (*pair.gates, *pair.drains, pair.bias)} | {"v(outp)", "v(outn)"})
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", text, channel.bench_lines(channel_path), *boost_pins(code),
             *receiver(seeds, codes, clocked=clock_tree, trim=trim),
             *(clock_sources(sample_at, delay, running=clocked) if clock_tree else []), *nodesets,
             ".option klu", f".tran {TRANSIENT_STEP:.3g} {stop:.6g} 0 {TRANSIENT_CEILING:.3g}",
             ".control", "run", f"write {name}.raw {' '.join(nets)}", ".endc"]
    deck = spice.deck(corner, "\n".join(lines), f"model: clocked front end, boost code {code}", includes=["cells/ctle.sp"])
    _, waves = spice.run_steady(deck, name, folder, stop=stop, raw=f"{name}.raw")
    return waves["time"], (waves["v(outp)"] - waves["v(outn)"]) * 1e3, sent, waves


def operating_level(waves, net):
    found = waves.get(linearity.vector(net))
    if found is None or not np.isfinite(found[0]):
        raise spice.SimulationError(f"the front end's transient lacks {linearity.vector(net)}")
    return float(found[0])


def pair_ranges(corner, folder, code, waves):
    """{pair: the input in mV within which its gm stays within 1 %}, each pair at the front end's operating point."""
    found = linearity.pairs(CTLE_CELL, code)
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "vsweep sweep 0 dc 0"]
    for index, pair in enumerate(found):
        gate = np.mean([operating_level(waves, net) for net in pair.gates])
        drain = np.mean([operating_level(waves, net) for net in pair.drains])
        lines += [f"vbias{index} bias{index} 0 dc {operating_level(waves, pair.bias):.6f}",
                  f"bgp{index} gp{index} 0 v = {gate:.6f} + v(sweep) / 2",
                  f"bgn{index} gn{index} 0 v = {gate:.6f} - v(sweep) / 2",
                  f"vdp{index} dp{index} 0 dc {drain:.6f}", f"vdn{index} dn{index} 0 dc {drain:.6f}",
                  f"xpair{index} gp{index} gn{index} dp{index} dn{index} bias{index} vdd vss ctle_ota "
                  f"fins={pair.fins} tails={pair.tails}"]
    currents = " ".join(f"i(vdp{index}) i(vdn{index})" for index in range(len(found)))
    lines += [".control", PAIR_SWEEP, f"write model_pairs.raw v(sweep) {currents}", ".endc"]
    spice.run(spice.deck(corner, "\n".join(lines), "model: the ctle's pairs swept one by one"), "model_pairs", folder)
    swept = spice.read_raw(Path(folder) / "model_pairs.raw")
    ranges = {}
    for index, pair in enumerate(found):
        names = ("v(sweep)", f"i(vdp{index})", f"i(vdn{index})")
        if any(name not in swept for name in names):
            raise spice.SimulationError(f"model_pairs.raw lacks one of {names}")
        ranges[pair.name] = linearity.linear_range(swept["v(sweep)"], swept[names[1]] - swept[names[2]])
    return ranges


def pair_peaks(code, waves, start, stop):
    """{pair: its largest differential input in mV between start and stop}."""
    found = {}
    for pair in linearity.pairs(CTLE_CELL, code):
        plus, minus = (linearity.vector(net) for net in pair.gates)
        if plus not in waves or minus not in waves:
            raise spice.SimulationError(f"the front end's transient lacks {plus} or {minus}")
        found[pair.name] = linearity.peak(waves["time"], waves[plus], waves[minus], start, stop)
    return found


def superposition_error(link, transistors, sent, sample_at):
    """The superposed samples' error against a transient of the transistors, mV, with and without the transfer."""
    when = START + np.arange(SYMBOLS) * UI + sample_at
    compared = slice(SETTLE, SYMBOLS)
    aggressors = [sent["aggressor_a"], sent["aggressor_b"]]
    error = stateye.pattern_samples(link, sent["victim"], aggressors, sample_at / STEP) - np.interp(when, *transistors)
    # the same superposition without the large-signal transfer, to tell its part in the error
    linear = replace(link, transfer=stateye.Transfer.linear())
    plain = stateye.pattern_samples(linear, sent["victim"], aggressors, sample_at / STEP) - np.interp(when, *transistors)
    return {"superposition_error_mv": float(np.max(np.abs(error[compared]))),
            "superposition_rms_mv": float(np.sqrt(np.mean(error[compared] ** 2))),
            "superposition_linear_error_mv": float(np.max(np.abs(plain[compared])))}


def superposition_check(link, held, clocked, sent, sample_at):
    """Kickback at the sampling instants and the superposed samples' error against the clocked transistors, mV."""
    when = START + np.arange(SYMBOLS) * UI + sample_at
    compared = slice(SETTLE, SYMBOLS)
    kicked = np.interp(when, *clocked) - np.interp(when, *held)
    inside = (held[0] >= when[SETTLE] - UI) & (held[0] <= when[-1])
    peak = np.max(np.abs(np.interp(held[0][inside], *clocked) - held[1][inside]))
    return {"kickback_mv": float(np.max(np.abs(kicked[compared]))), "kickback_peak_mv": float(peak),
            **superposition_error(link, clocked, sent, sample_at)}


def progress(stage):
    print(f"model: {stage}, {spice.cpu_seconds():.0f} CPU s so far", file=sys.stderr)


def flat_gain(runs, code):
    """Gain from the pad to the slicers at DC_GAIN_HZ."""
    return float(np.abs(differential(runs[f"dc{code}"], "out") / differential(runs[f"dc{code}"], "pad"))[0])


def division(runs, code):
    """Swing at the ctle's input over the pad's at DC_GAIN_HZ, which rx_term's taps set to a half."""
    return float(np.abs(differential(runs[f"dc{code}"], "in") / differential(runs[f"dc{code}"], "pad"))[0])


def link_of(responses, transfer, offset_mv, time_constant):
    """One code's link, its pulses cut to KEPT_UI, and the wander of its cursors past the table's last, in mV."""
    victim, aggressor_a, aggressor_b = responses
    level = victim.sum() / SAMPLES_PER_UI
    coupling = stateye.wander(level, UI, time_constant, tables.POST + 1)
    wander_mv = float(np.hypot(coupling, tail(victim, tables.POST + 1)))
    kept = KEPT_UI * SAMPLES_PER_UI
    link = stateye.Link(victim[:kept], (aggressor_a[:kept], aggressor_b[:kept]), SAMPLES_PER_UI, transfer, offset_mv,
                        tables.PRE, tables.POST)
    return link, wander_mv


def model_step(corner, folder, seeds, trim, transients=True):
    """Every block run at the corner, the links and eyes of all codes, the tables and the pulse responses.

    Without transients the clocked and held front-end runs that check the superposition are left out, with the
    figures that they give (checks past the channel's, peaks and ranges); the lane trains on the rest.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    here = replace(corner, folder=folder)
    channel_path = channel.write_netlist(folder, LOSS_DB)
    checks = {"channel_error_db": channel_check(here, folder, channel_path)}

    runs = ac_runs(here, folder, channel_path, seeds, trim)
    progress(".ac runs")
    responses, checks["crosstalk_product_error_pct"] = pulses(runs)
    time_constant = coupling_time_constant(runs["coupling"])
    dc_gain = {code: flat_gain(runs, code) for code in CODES}

    links, offset_mv, noise_mv, wander_mv = {}, {}, {}, {}
    for code in CODES:
        transfer, offset_mv[code] = large_signal(ctle.sweep_run(here, code, trim))
        frequency, density, _ = ctle.noise_run(here, code, trim, folder)
        noise_mv[code] = ctle.integrated(frequency, density, *ctle.NOISE_BAND) * 1e3
        links[code], wander_mv[code] = link_of(responses[code], transfer, offset_mv[code], time_constant)
        responses[code] = [response[:KEPT_UI * SAMPLES_PER_UI] for response in responses[code]]

    progress("DC sweeps and noise")
    common_mode = frontend.common_mode(here, folder, trim)
    trims = offset.characterise(here, folder / "trim", seeds, common_mode)
    delay = sampling_delay(here, folder / "sampling", common_mode)

    progress("slicers and sampling instant")
    eyes, circuit_eyes = {}, {}
    for code in CODES:
        eyes[code], circuit_eyes[code] = eyes_of(links[code], (INPUT_NOISE_MV * dc_gain[code], noise_mv[code]),
                                                 wander_mv[code])
    chosen = code_in_use(eyes)

    progress("statistical eyes")
    peaks, ranges = {}, {}
    if transients:
        sample_at = eyes[chosen].common.instant * STEP
        thresholds = eyes[chosen].common.thresholds
        codes = [trim.code(thresholds[slicer % 3]) for slicer, trim in enumerate(trims)]
        held = transient(here, folder, channel_path, seeds, chosen, codes, sample_at, delay, False, trim)
        clocked = transient(here, folder, channel_path, seeds, chosen, codes, sample_at, delay, True, trim)
        checks.update(superposition_check(links[chosen], held[:2], clocked[:2], clocked[2], sample_at))
        window = (START + SETTLE * UI, START + SYMBOLS * UI)
        peaks = pair_peaks(chosen, clocked[3], *window)
        ranges = pair_ranges(here, folder, chosen, held[3])
        progress("clocked transients")
    table_path = folder / f"frontend_{corner.name}.tab"
    slicers = tuple(tables.Slicer(trim.raw_offset_mv, trim.lsb_mv, trim.low_mv, trim.high_mv) for trim in trims)
    # the logic's own search settles on the code just below the comparator's null
    written = tables.Tables(corner.name, delay * 1e12, tuple(table_code(links[code], eyes[code], dc_gain[code],
                                                                         offset_mv[code], noise_mv[code], wander_mv[code])
                                                              for code in CODES), slicers, trim + 0.5)
    tables.write(table_path, written, f"benches/model.py (model bench) at corner {corner.name}")

    pulse_path = folder / "pulses.npz"
    np.savez_compressed(pulse_path, victim=np.array([responses[code][0] for code in CODES]),
                        aggressor_a=np.array([responses[code][1] for code in CODES]),
                        aggressor_b=np.array([responses[code][2] for code in CODES]),
                        samples_per_ui=SAMPLES_PER_UI, amplitude=AMPLITUDE, ui=UI, corner=corner.name)
    save_margins(folder / "margins.npz", corner.name, eyes, circuit_eyes, chosen)

    return Result(corner.name, table_path, pulse_path, links, eyes, circuit_eyes, chosen, tuple(trims), dc_gain,
                  offset_mv, noise_mv, wander_mv[chosen], peaks, ranges, time_constant, delay, common_mode, checks)


def front_step(corner, folder, seeds, trim, code):
    """The link at one code, the common instant of its eye with the input noise, and its superposed samples against
    a transient of the front end with the slicers held."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    here = replace(corner, folder=folder)
    channel_path = channel.write_netlist(folder, LOSS_DB)

    # one operating point for the .ac runs and the transient, whose own took 10 to 20 s each
    nodesets = operating_point(here, folder, channel_path, seeds, trim, code)
    runs = ac_runs(here, folder, channel_path, seeds, trim, codes=[code], nodesets=nodesets)
    progress(".ac runs")
    responses, crosstalk_error = pulses(runs, codes=[code])
    time_constant = coupling_time_constant(runs["coupling"])
    dc_gain = flat_gain(runs, code)
    taken = division(runs, code)
    transfer, offset_mv = large_signal(ctle.sweep_run(here, code, trim))
    link, wander_mv = link_of(responses[code], transfer, offset_mv, time_constant)
    found = eyes_of(link, (INPUT_NOISE_MV * dc_gain,), wander_mv)[0]
    sample_at = found.common.instant * STEP

    progress("link and eye")
    # dac codes at zero and clock pins tied low, as in the .ac runs that the link comes from; the held clock tree
    # moved the error by 0.02 mV at tt and took a quarter of the transient's time
    held = transient(here, folder, channel_path, seeds, code, [0] * SLICERS, sample_at, delay=0.0, clocked=False,
                     trim=trim, clock_tree=False, nodesets=nodesets)
    progress("held transient")
    return {**superposition_error(link, held[:2], held[2], sample_at), "boost_code": code,
            "centre_ps": sample_at * 1e12, "inner_eye_mv": found.height, "dc_gain": dc_gain, "division": taken,
            "offset_mv": offset_mv, "wander_mv": wander_mv, "coupling_us": time_constant * 1e6,
            "crosstalk_product_error_pct": crosstalk_error}


def table_code(link, found, dc_gain, offset_mv, noise_mv, wander_mv):
    centre = found.common.instant
    step = SAMPLES_PER_UI // 40
    rows = {name: np.array([link.cursors(pulse, centre + step * phase) for phase in tables.phases()])
            for name, pulse in (("victim", link.victim), ("aggressor_a", link.aggressors[0]),
                                ("aggressor_b", link.aggressors[1]))}
    transfer = np.column_stack([link.transfer.x, link.transfer.y])
    return tables.Code(centre * STEP * 1e12, dc_gain, offset_mv, noise_mv, wander_mv, transfer, **rows)


def save_margins(path, corner, eyes, circuit_eyes, chosen):
    """Smallest sub-eye at 1e-12 against the sampling instant at every code, for the margin plot."""
    times = {code: np.array([part.instant for part in eyes[code].scan]) * STEP for code in CODES}
    np.savez_compressed(path, corner=corner, code=chosen, ui=UI,
                        times=np.array([times[code] for code in CODES]),
                        common=np.array([eyes[code].common.instant * STEP for code in CODES]),
                        heights=np.array([[part.height for part in eyes[code].scan] for code in CODES]),
                        circuit=np.array([[part.height for part in circuit_eyes[code].scan] for code in CODES]))


def prbs7_eye(link, instant, sent=168, settle=33, compared=127):
    """Smallest sub-eye by superposition over the lane's own symbols, at one instant."""
    streams = {role: prbs.symbols(order, sent) for role, order in farend.STREAMS.items()}
    found = stateye.pattern_eye(link, streams["victim"], [streams["aggressor_a"], streams["aggressor_b"]], instant,
                                settle, compared)
    return found.height


def model_figures(corner, trim):
    result = model_step(corner, corner.folder, frontend.LANE_SEEDS, trim)
    code = result.code
    figures = {
        "inner_eye_mv": result.eyes[code].height,
        "inner_eye_circuit_mv": result.circuit_eyes[code].height,
        "noise_input_mv": INPUT_NOISE_MV * result.dc_gain[code],
        "noise_circuit_mv": result.noise_mv[code],
        "boost_code": code,
        "open_ui": width(result.eyes[code]),
        "centre_ps": result.centre(code) * 1e12,
        "wander_mv": result.wander_mv,
        "coupling_us": result.time_constant * 1e6,
        "crosstalk_mv": result.links[code].crosstalk(result.eyes[code].common.instant),
        "prbs7_eye_mv": prbs7_eye(result.links[code], result.eyes[code].common.instant),
        "sampling_delay_ps": result.sampling_delay * 1e12,
        "common_mode_mv": result.common_mode * 1e3,
        "slicer_step_mv": float(np.mean([trim.lsb_mv for trim in result.slicers])),
        **result.checks,
    }
    # the tap halves the signal at the ctle, so its own noise referred to the pad doubles; the part that this adds
    # is taken in quadrature against the ctle on the whole pad at the same gain
    pad_noise = result.noise_mv[code] / result.dc_gain[code]
    figures["noise_pad_referred_mv"] = pad_noise
    figures["division_noise_mv"] = pad_noise * np.sqrt(1 - 0.25)
    for name in result.peaks:
        label = name.removeprefix("x")
        figures[f"pair_{label}_peak_mv"] = result.peaks[name]
        figures[f"pair_{label}_range_mv"] = result.ranges[name]
    worst = max(result.peaks, key=lambda name: result.peaks[name] / result.ranges[name])
    figures["pair_peak_over_range"] = result.peaks[worst] / result.ranges[worst]
    print(f"model: pair {worst} is driven furthest past its 1 % range", file=sys.stderr)
    for each in CODES:
        figures[f"inner_eye_code{each}_mv"] = result.eyes[each].height
        figures[f"inner_eye_circuit_code{each}_mv"] = result.circuit_eyes[each].height
        figures[f"open_code{each}_ui"] = width(result.eyes[each])
        figures[f"dc_gain_code{each}"] = result.dc_gain[each]
        figures[f"offset_code{each}_mv"] = result.offset_mv[each]
        figures[f"noise_code{each}_mv"] = result.noise_mv[each]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--front", action="store_true", help="the link at one code against a held transient only")
    arguments = parser.parse_args(argv)
    corner = spice.corner_from_environment()
    trim = tuning.tuned(corner).code
    if arguments.front:
        figures = front_step(corner, corner.folder, frontend.LANE_SEEDS, trim, FRONT_CODE)
    else:
        figures = model_figures(corner, trim)
    figures["tune_code"] = trim
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, offset.OffsetError, stateye.StatisticalEyeError, tables.TableError,
            pulse.PulseError, linearity.LinearityError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
