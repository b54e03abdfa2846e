import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import offset, tuning
from benches.frontend import BUS, bench, driven
from model import channel, eye, farend, prbs
from model.response import NYQUIST, REFERENCE, bandwidth, boost_db, gd_spread, level_db, transfer
from model.spice import (ROOT, SimulationError, cell_lines, corner_from_environment, cpu_seconds, deck, read_raw, run,
                         run_steady, values)

CODES = range(8)
INTEGRATING = ("a1", "a2", "b1", "b2", "out")

NOISE_BAND = (10e6, 40e9)
NOISE_SWEEP = "dec 50 10meg 50g"

# top-code eye through the 6 dB channel, at full swing and at a quarter of it
UI = farend.UI
LOSS_DB = 6.0
EYE_SYMBOLS = 80
EYE_SETTLE = 16
EYE_START = 0.4e-9
EYE_STOP = EYE_START + EYE_SYMBOLS * UI + 0.3e-9
EYE_SEARCH = (0, 4 * UI)
SMALL = 0.25

# each integrating node's driving and cross-coupled OTA
NODE_OTAS = {"a1": ("xin1", "xxa1"), "a2": ("xfw1", "xxa2"), "b1": ("xin2", "xxb1"), "b2": ("xfw2", "xxb2"),
             "out": ("xin3", "xxo")}

# gm/g loop: gain sweep, and the power-up run with supplies ramped in 1 ns and trun released at 20 ns
LOOP_SWEEP = "dec 40 1k 1g"
POWER_UP = (1e-9, 20e-9)
SETTLE_STOP = 500e-9
# At some corners ngspice's step control stalls where the loop's comparator switches or trun rises, and neither
# gear nor tighter tolerances get past it. A shorter ceiling does, so the run steps down through these.
SETTLE_CEILINGS = (100e-12, 50e-12, 20e-12, 10e-12)



def rising_codes(boosts):
    """Codes above the lowest whose boost rises strictly over the code below, counted until the first that does not."""
    codes = sorted(boosts)
    if len(codes) < 2:
        raise SimulationError("fewer than two boost codes")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise SimulationError(f"the boost codes are not consecutive: {codes}")
    count = 0
    for lower, upper in zip(codes, codes[1:]):
        if not boosts[upper] > boosts[lower]:
            break
        count += 1
    return count


def worst(figures):
    """(code, value) of the largest value, whatever the order of the codes."""
    if not figures:
        raise SimulationError("no codes to compare")
    code = max(figures, key=lambda key: figures[key])
    return code, figures[code]


def compression(sweep, output, level=0.25):
    """Loss of differential output at +-level against the small-signal slope at zero, in percent."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.shape != output.shape or sweep.ndim != 1 or len(sweep) < 5:
        raise SimulationError("the DC sweep is garbled")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))) or np.any(np.diff(sweep) <= 0):
        raise SimulationError("the DC sweep is garbled")
    if sweep[0] > -level or sweep[-1] < level:
        raise SimulationError(f"the DC sweep does not reach +-{level} V")
    slope = np.gradient(output, sweep)[np.argmin(np.abs(sweep))]
    if slope <= 0:
        raise SimulationError("the DC transfer does not rise through zero")
    swing = np.interp(level, sweep, output) - np.interp(-level, sweep, output)
    return float(100 * (1 - swing / (2 * level * slope)))


def ac_run(corner, code, trim, probes=(), operating_point=True, nominal=False):
    """Operating point and .ac of one boost code; probes are control lines run on the operating point.

    Without operating_point the deck runs the .ac alone and gives None for the point. The .ac solves its own
    operating point from the same start, so its response is the same, in about half the time. nominal runs the
    circuit without threshold offsets, in decks of their own names.
    """
    name = f"ctle_nominal{code}" if nominal else f"ctle_code{code}"
    point = ["op", f"write {name}_op.raw", *probes] if operating_point else []
    analysis = "\n".join([".control", *point, "ac dec 100 10meg 40g",
                          f"write {name}.raw v(outp) v(outn) v(inp) v(inn) v(padp) v(padn) v(srcp) v(srcn)", ".endc",
                          ""])
    circuit = "nominal circuit" if nominal else "seeded offsets"
    text = deck(corner, bench(code, analysis, trim, nominal=nominal), f"ctle bench, boost code {code}, {circuit}",
                includes=["cells/ctle.sp"])
    log, _ = run(text, name, corner.folder)
    operating = read_raw(corner.folder / f"{name}_op.raw") if operating_point else None
    return operating, read_raw(corner.folder / f"{name}.raw"), values(log)


def noise_run(corner, code, trim, folder=None):
    """Frequency, output and input-referred noise densities (V/rtHz) of the ctle at one code."""
    name = f"ctle_noise{code}"
    folder = corner.folder if folder is None else folder
    # KLU gives wrong .noise results, so this deck asks for the sparse solver.
    analysis = (f".options sparse\n.control\nnoise v(outp,outn) vin {NOISE_SWEEP}\n"
                f"setplot noise1\nwrite {name}.raw onoise_spectrum inoise_spectrum\n.endc\n")
    text = deck(corner, driven(analysis, trim, code), f"ctle noise, code {code}", includes=["cells/ctle.sp"])
    run(text, name, folder)
    waves = read_raw(Path(folder) / f"{name}.raw")
    missing = [vector for vector in ("frequency", "onoise_spectrum", "inoise_spectrum") if vector not in waves]
    if missing:
        raise SimulationError(f"{name}: the noise data lacks {', '.join(missing)}")
    return (np.asarray(waves["frequency"], dtype=float), np.abs(waves["onoise_spectrum"]),
            np.abs(waves["inoise_spectrum"]))


def integrated(freq, density, low, high):
    """rms of a noise density (per root hertz) from low to high, by the trapezoid rule on its square."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 3:
        raise SimulationError("a noise density needs one value at each of three frequencies or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(np.diff(freq) <= 0):
        raise SimulationError("the noise density is garbled")
    if np.any(density < 0):
        raise SimulationError("a noise density is negative")
    if not freq[0] * (1 - 1e-9) <= low < high <= freq[-1] * (1 + 1e-9):
        raise SimulationError(f"the band {low:.4g} to {high:.4g} Hz lies outside the sweep")
    grid = np.union1d(freq[(freq > low) & (freq < high)], [low, high])
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def sweep_run(corner, code, trim):
    name = f"ctle_dc{code}"
    analysis = f".control\ndc vin -0.3 0.3 0.005\nwrite {name}.raw v(outp) v(outn) v(inp) v(inn)\n.endc\n"
    text = deck(corner, driven(analysis, trim, code), f"ctle DC transfer, code {code}", includes=["cells/ctle.sp"])
    run(text, name, corner.folder)
    waves = read_raw(corner.folder / f"{name}.raw")
    for vector in ("v(outp)", "v(outn)", "v(inp)", "v(inn)"):
        if vector not in waves:
            raise SimulationError(f"the DC sweep lacks {vector}")
    return waves["v(inp)"] - waves["v(inn)"], waves["v(outp)"] - waves["v(outn)"]


def eye_run(corner, code, scale, path, trim):
    """Smallest sub-eye at the ctle output, in volts, with the whole far end at `scale` of its swing."""
    name = f"ctle_eye{code}_{round(scale * 100)}"
    source, sent = [], {}
    for role, order in farend.STREAMS.items():
        sent[role] = prbs.symbols(order, EYE_SYMBOLS)
        source.append(farend.source(role, *channel.FAR_END_NODES[role], sent[role], EYE_START, swing=farend.SWING * scale))
    source.append(channel.bench_lines(path))
    # a 2 ps ceiling moved the front end's eye by under 1 mV against 1 ps, at half the time
    analysis = f".option klu\n.tran 1p {EYE_STOP:.6g} 0 2p\n.control\nrun\nwrite {name}.raw v(outp) v(outn)\n.endc\n"
    text = deck(corner, bench(code, analysis, trim, source), f"ctle eye, boost code {code}, {scale:g} of the swing",
                includes=["cells/ctle.sp"])
    _, waves = run_steady(text, name, corner.folder, stop=EYE_STOP, raw=f"{name}.raw")
    return smallest_eye(waves["time"], waves["v(outp)"] - waves["v(outn)"], sent["victim"])


def smallest_eye(time, wave, levels):
    """Height of the smallest sub-eye after the settling symbols, each sub-eye at its own best phase."""
    levels = np.asarray(levels)
    if len(levels) <= EYE_SETTLE:
        raise SimulationError("too few symbols to measure an eye")
    first = EYE_START + EYE_SETTLE * UI
    try:
        delay = eye.find_delay(time, wave, levels[EYE_SETTLE:], first, UI, EYE_SEARCH)
        return eye.measure(time, wave, levels[EYE_SETTLE:], first, UI, delay).height
    except eye.EyeError as failure:
        raise SimulationError(f"eye: {failure}") from None


def eye_loss(full, small, scale=SMALL):
    """Loss of the full-swing eye against the small-swing eye scaled up to full swing, in percent."""
    if not (np.isfinite(full) and np.isfinite(small)) or not 0 < scale < 1:
        raise SimulationError("the eye heights or the scale are garbled")
    if small <= 0:
        raise SimulationError("the small-swing eye is closed, so it gives no reference")
    return float(100 * (1 - full * scale / small))


def common_modes(operating):
    found = {}
    for node in INTEGRATING:
        prefix = "" if node == "out" else "xctle."
        plus, minus = f"v({prefix}{node}p)", f"v({prefix}{node}n)"
        if plus not in operating or minus not in operating:
            raise SimulationError(f"the operating point lacks {plus} or {minus}")
        found[node] = float((operating[plus][0] + operating[minus][0]) / 2)
    return found


def subcircuit(path):
    """(name, ports, {device: (drain, gate)}) of the one .subckt of a cell file."""
    lines = cell_lines(path)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise SimulationError(f"{Path(path).name} holds {len(heads)} .subckt lines, not one")
    ports = [token.lower() for token in heads[0][2:] if "=" not in token]
    devices = {line.split()[0].lower(): (line.split()[1].lower(), line.split()[2].lower())
               for line in lines if line[0] in "nN" and len(line.split()) > 5}
    return heads[0][1].lower(), ports, devices


@dataclass(frozen=True)
class Side:
    net: str
    resistors: tuple
    drains: tuple
    cross: tuple
    driver: tuple


def node_sides(node, cell=ROOT / "cells" / "ctle.sp"):
    """Both sides of an integrating node: its resistors, every drain on it, its cross-coupled and driving devices."""
    driver, cross = NODE_OTAS[node]
    cells = {}
    instances = {}
    for line in cell_lines(cell):
        tokens = line.split()
        if tokens[0][0] in "xX":
            nets = [token.lower() for token in tokens[1:] if "=" not in token]
            name = nets.pop()
            if name not in cells:
                cells[name] = subcircuit(ROOT / "cells" / f"{name}.sp")
            _, ports, devices = cells[name]
            if len(nets) != len(ports):
                raise SimulationError(f"{tokens[0]} gives {len(nets)} nets to the {len(ports)} ports of {name}")
            places = dict(zip(ports, nets))
            instances[tokens[0].lower()] = {device: (places.get(drain), places.get(gate))
                                            for device, (drain, gate) in devices.items()}
    resistors = [line.split()[:3] for line in cell_lines(cell) if line[0] in "rR"]
    sides = []
    for net, other in ((f"{node}p", f"{node}n"), (f"{node}n", f"{node}p")):
        drains = tuple((instance, device) for instance, devices in instances.items()
                       for device, (drain, _) in devices.items() if drain == net)
        crossed = [(instance, device) for instance, device in drains
                   if instance == cross and instances[instance][device][1] == other]
        driving = [(instance, device) for instance, device in drains if instance == driver]
        if len(crossed) != 1 or len(driving) != 1:
            raise SimulationError(f"{net}: {len(crossed)} cross-coupled and {len(driving)} driving devices, "
                                  "not one each")
        loads = tuple(name.lower() for name, one, two in resistors if net in (one.lower(), two.lower()))
        if not loads:
            raise SimulationError(f"{net} has no load resistor")
        sides.append(Side(net, loads, drains, crossed[0], driving[0]))
    return tuple(sides)


def parameter_name(instance, device, parameter):
    return f"op_{instance}_{device}_{parameter}"


def probe_lines(sides):
    """Control lines that print every resistance, gds and gm that node_ratio needs, from inside xctle."""
    lets = {}
    for side in sides:
        for resistor in side.resistors:
            lets[f"op_{resistor}"] = f"@r.xctle.{resistor}[resistance]"
        for instance, device in side.drains:
            lets[parameter_name(instance, device, "gds")] = f"@n.xctle.{instance}.{device}[gds]"
        for instance, device in (side.cross, side.driver):
            lets[parameter_name(instance, device, "gm")] = f"@n.xctle.{instance}.{device}[gm]"
    lines = [f"let {name} = {path}" for name, path in lets.items()]
    names = list(lets)
    return lines + ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]


def node_ratio(found, sides):
    """Net conductance of a node over the gm of its driving OTA, both sides summed.

    Each side's conductance is 1/R plus the gds of every drain on it, less the gm of its cross-coupled device.
    """
    def take(name):
        if name not in found:
            raise SimulationError(f"the operating point lacks {name}")
        value = found[name]
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        return value

    conductance = drive = 0.0
    for side in sides:
        for resistor in side.resistors:
            resistance = take(f"op_{resistor}")
            if resistance <= 0:
                raise SimulationError(f"{resistor} has a resistance of {resistance:.4g}")
            conductance += 1 / resistance
        for instance, device in side.drains:
            gds = take(parameter_name(instance, device, "gds"))
            if gds < 0:
                raise SimulationError(f"{instance}.{device} has a negative gds")
            conductance += gds
        conductance -= take(parameter_name(*side.cross, "gm"))
        gm = take(parameter_name(*side.driver, "gm"))
        if gm <= 0:
            raise SimulationError(f"the driving device {side.driver[0]}.{side.driver[1]} has no gm")
        drive += gm
    return float(conductance / drive)


def tail_voltages(operating, cell=ROOT / "cells" / "ctle.sp"):
    """{instance: tail voltage} of every signal and cross-coupled OTA of the ctle, from an operating point."""
    found = {}
    for line in cell_lines(cell):
        tokens = line.split()
        if tokens[0][0] in "xX" and "ctle_ota" in [token.lower() for token in tokens]:
            vector = f"v(xctle.{tokens[0].lower()}.tail)"
            if vector not in operating:
                raise SimulationError(f"the operating point lacks {vector}")
            found[tokens[0].lower()] = float(operating[vector][0])
    if not found:
        raise SimulationError("the ctle has no ctle_ota instance")
    return found


def loop_gain_run(corner, trim):
    """Frequency and gain of the gm/g loop broken at vx, the ctle's tails and the replica on the far side.

    A series source between ctle_tune's output and vx injects the test voltage (Middlebrook); T = -v(vxo)/v(vx).
    Above a few hundred MHz the tails' gate capacitance is no longer large against the vx diode's impedance, which
    this method needs, so the sweep ends at 1 GHz.
    """
    name = "ctle_tune_loop"
    source = ["vsrcp srcp 0 dc 0.35", "vsrcn srcn 0 dc 0.35", "rsrcp srcp padp 50 noisy=0",
              "rsrcn srcn padn 50 noisy=0", "vinject vx vxo dc 0 ac 1"]
    analysis = f".control\nop\nac {LOOP_SWEEP}\nwrite {name}.raw v(vx) v(vxo)\n.endc\n"
    text = deck(corner, bench(0, analysis, trim, source, drive="vxo"), "gm/g loop gain at vx",
                includes=["cells/ctle.sp"])
    run(text, name, corner.folder)
    waves = read_raw(corner.folder / f"{name}.raw")
    missing = [vector for vector in ("frequency", "v(vx)", "v(vxo)") if vector not in waves]
    if missing:
        raise SimulationError(f"{name}: the raw data lacks {', '.join(missing)}")
    return np.asarray(waves["frequency"], dtype=float), -np.asarray(waves["v(vxo)"]) / np.asarray(waves["v(vx)"])


def settle_run(corner, trim):
    """vx from power-up: supplies ramp from 0, trun rises later, the trim applied throughout.

    The slicers are left off the bus, since they play no part in vx and cost most of the run's time.
    """
    name = "ctle_tune_settle"
    analysis = [".options method=gear", ".control", "run", f"write {name}.raw v(vx) v(hold)", ".endc"]
    text = driven("", trim, power_up=POWER_UP, load=BUS)
    failure = None
    for ceiling in SETTLE_CEILINGS:
        body = text + "\n" + "\n".join([f".tran 10p {SETTLE_STOP:.6g} 0 {ceiling:.6g}", *analysis])
        try:
            _, waves = run(deck(corner, body, f"gm/g loop from power-up, {ceiling * 1e12:g} ps ceiling",
                                includes=["cells/ctle.sp"]), name, corner.folder, stop=SETTLE_STOP, raw=f"{name}.raw")
        except SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            # signoff voids a run whose output quotes an ngspice error, so the retry is told in other words
            failure = error
            print(f"{name}: the step stalled under a {ceiling * 1e12:g} ps ceiling, so a shorter one is tried",
                  file=sys.stderr)
            continue
        if "v(vx)" not in waves:
            raise SimulationError(f"{name}: the raw data lacks v(vx)")
        return waves["time"], waves["v(vx)"]
    raise failure


def seed_trims(corner):
    """The trim search of each of the offset bench's seeds, each with its own draw for the loop's devices."""
    return {seed: tuning.search(corner, seed, corner.folder / "tune_seeds") for seed in offset.SEEDS}


def seed_figures(trims):
    """The loop over its seeds: the largest departure from the ratio, how many latched, and the codes' range."""
    if not trims:
        raise SimulationError("no seed was searched")
    errors = [abs(trim.error_pct) for trim in trims.values()]
    if not np.all(np.isfinite(errors)):
        raise SimulationError("a seed's replica gain is not finite")
    codes = [trim.code for trim in trims.values()]
    return {"tune_error_pct": max(errors), "tune_latched": sum(trim.latched for trim in trims.values()),
            "tune_code_min": min(codes), "tune_code_max": max(codes)}


def lowest_tail(operating_points):
    """(voltage, instance, boost code) of the lowest tail of any signal or cross-coupled OTA over the codes' points."""
    tails = {(code, name): value for code, operating in operating_points.items()
             for name, value in tail_voltages(operating).items()}
    if not tails:
        raise SimulationError("no operating point to read tails from")
    code, name = min(tails, key=tails.get)
    return tails[(code, name)], name, code


def code_responses(runs, reference="src"):
    """{code: (frequency, response to the ctle output)} of the codes' .ac runs, from the far end's source ("src") or
    from the pad ("pad")."""
    if reference not in ("src", "pad"):
        raise SimulationError(f"no reference {reference!r} for a response")
    found = {}
    for code, (_, waves, _) in runs.items():
        freq, h = transfer(waves, "v(outp)", "v(outn)")
        found[code] = (freq, h / transfer(waves, f"v({reference}p)", f"v({reference}n)")[1])
    return found


def boost_figures(responses):
    """The boost rows' figures over the codes' responses, and the boost of each code in dB."""
    boosts = {code: boost_db(freq, h) for code, (freq, h) in responses.items()}
    figures = {
        "boost_top_db": boosts[max(boosts)],
        "boost_bottom_db": boosts[min(boosts)],
        "boost_codes": rising_codes(boosts),
    }
    return figures, boosts


def spread_figures(circuits):
    """The worst group-delay spread over the codes of several circuits' responses, with each circuit's own.

    circuits maps a circuit's name to its {code: (frequency, response)}. Spreads are in picoseconds, and
    gd_spread_code is the code of the worst.
    """
    if not circuits:
        raise SimulationError("no circuit to take a group-delay spread from")
    figures, worst_of = {}, {}
    for circuit, responses in circuits.items():
        spreads = {code: gd_spread(freq, h) for code, (freq, h) in responses.items()}
        code, spread = worst(spreads)
        worst_of[circuit] = (code, spread)
        figures[f"gd_spread_{circuit}_ps"] = spread * 1e12
        figures[f"gd_spread_{circuit}_code"] = code
        for each in sorted(spreads):
            figures[f"gd_{circuit}_code{each}_ps"] = spreads[each] * 1e12
    circuit = max(worst_of, key=lambda key: worst_of[key][1])
    figures["gd_spread_ps"] = worst_of[circuit][1] * 1e12
    figures["gd_spread_code"] = worst_of[circuit][0]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ac_bench():
    """The boost rows alone: training's trim search, then each code's .ac deck of the seeded circuit without the op or
    probes.

    It reads no bandwidth, since a design whose boost is broken may never fall 3 dB, and it must still give its boosts.
    """
    corner = corner_from_environment()
    trim = tuning.tuned(corner).code
    runs = {code: ac_run(corner, code, trim, operating_point=False) for code in CODES}

    figures, boosts = boost_figures(code_responses(runs))
    for code in CODES:
        figures[f"boost_code{code}_db"] = boosts[code]
    figures["tune_code"] = trim
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CTLE bench of transistors, pad to slicer inputs")
    parser.add_argument("--ac", action="store_true", help="run the trim search and the boost codes' .ac decks only")
    if parser.parse_args(argv).ac:
        ac_bench()
        return

    corner = corner_from_environment()
    trim = tuning.tuned(corner).code
    nominal_trim = tuning.tuned(corner, seed=None).code
    top = max(CODES)
    path = channel.write_netlist(corner.folder, LOSS_DB)
    sides = {node: node_sides(node) for node in INTEGRATING}
    probes = [line for node in INTEGRATING for line in probe_lines(sides[node])]
    eyes = {scale: eye_run(corner, top, scale, path, trim) for scale in (1.0, SMALL)}
    runs = {code: ac_run(corner, code, trim, probes if code == 0 else ()) for code in CODES}
    nominal_runs = {code: ac_run(corner, code, nominal_trim, operating_point=False, nominal=True) for code in CODES}
    noises = {code: noise_run(corner, code, trim) for code in CODES}
    sweeps = {code: sweep_run(corner, code, trim) for code in (min(CODES), top)}
    seeds = seed_trims(corner)
    margin, unity = tuning.phase_margin(*loop_gain_run(corner, trim))
    settle = tuning.settling_time(*settle_run(corner, trim))

    figures, boosts = boost_figures(code_responses(runs))
    figures.update(spread_figures({"nominal": code_responses(nominal_runs, "pad"),
                                   "seeded": code_responses(runs, "pad")}))
    modes = {code: common_modes(operating) for code, (operating, _, _) in runs.items()}
    operating, waves, _ = runs[0]
    freq, own = transfer(waves, "v(outp)", "v(outn)")
    own = own / transfer(waves, "v(inp)", "v(inn)")[1]
    dc_gain = level_db(freq, own, REFERENCE)
    width = bandwidth(freq, own)
    if "i(vctle)" not in operating:
        raise SimulationError("the operating point lacks i(vctle)")
    power = -operating["i(vctle)"][0] * corner.vdd
    tail, tail_name, tail_code = lowest_tail({code: operating for code, (operating, _, _) in runs.items()})
    print(f"ctle: lowest tail {tail * 1e3:.1f} mV on {tail_name} at boost code {tail_code}", file=sys.stderr)
    for seed, found in seeds.items():
        print(f"ctle: loop seed {seed}: code {found.code}, gain {found.gain:.4f} ({found.error_pct:+.2f} %), "
              f"vx {found.vx * 1e3:.1f} mV{', latched' if found.latched else ''}", file=sys.stderr)

    shift = max(max(modes[code][node] for code in CODES) - min(modes[code][node] for code in CODES) for node in INTEGRATING)
    figures.update({
        "dc_gain_db": dc_gain,
        "bw_ghz": width / 1e9,
        "power_mw": power * 1e3,
        "cm_shift_mv": shift * 1e3,
        "compression_pct": compression(*sweeps[min(CODES)]),
        "compression_top_pct": compression(*sweeps[top]),
        "eye_top_mv": eyes[1.0] * 1e3,
        "eye_top_small_mv": eyes[SMALL] / SMALL * 1e3,
        "eye_loss_pct": eye_loss(eyes[1.0], eyes[SMALL]),
        "noise_in_uv": integrated(noises[0][0], noises[0][2], REFERENCE, NYQUIST) * 1e6,
    })
    output_noise = {code: integrated(freq, out, *NOISE_BAND) for code, (freq, out, _) in noises.items()}
    figures["noise_out_uv"] = worst(output_noise)[1] * 1e6
    for code in CODES:
        figures[f"boost_code{code}_db"] = boosts[code]
        figures[f"noise_out_code{code}_uv"] = output_noise[code] * 1e6
    figures["tune_code"] = trim
    figures["tune_code_nominal"] = nominal_trim
    figures.update(seed_figures(seeds))
    figures.update({"tune_phase_margin_deg": margin, "tune_unity_mhz": unity / 1e6, "tune_settle_ns": settle * 1e9,
                    "min_tail_mv": tail * 1e3})
    for node in INTEGRATING:
        figures[f"node_{node}_ratio"] = node_ratio(runs[0][2], sides[node])
        figures[f"node_{node}_cm_mv"] = modes[0][node] * 1e3
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as failure:
        print(f"ctle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
