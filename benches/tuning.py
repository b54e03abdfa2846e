"""The CTLE's gm/g loop: its seeded mismatch, the trim search that training runs, and the loop's figures."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import spice
from model.spice import ROOT, SimulationError

SIGMA_VT = 25e-3
BITS = 9
LOWEST, HIGHEST = -(1 << (BITS - 1)), (1 << (BITS - 1)) - 1
PASSES = 4
RATIO = 1.5
CELLS = ("ctle_replica", "ctle_tune")

# the loop's own draw of threshold offsets, one fixed seed a corner as for the CTLE
SEED = 25
SEED_OFFSET = 1000

# logic edges into the loop at power-up, and the band in which vx counts as settled
EDGE = 100e-12
SETTLE_BAND = 0.5e-3


def matched_devices(cell):
    """(parameter, fins) of every device of a leaf cell that takes a threshold offset, in the order of the cell."""
    return spice.offset_devices(ROOT / "cells" / f"{cell}.sp")


def mismatch(seed=SEED):
    """{cell: {parameter: threshold offset in V}}, sigma 25 mV over the root of the fins, one draw for the loop."""
    devices = [(cell, name, fins) for cell in CELLS for name, fins in matched_devices(cell)]
    draw = np.random.default_rng(seed + SEED_OFFSET).standard_normal(len(devices))
    drawn = {cell: {} for cell in CELLS}
    for (cell, name, fins), value in zip(devices, draw):
        drawn[cell][name] = SIGMA_VT / np.sqrt(fins) * value
    return drawn


def parameters(cell, seed=SEED, prefix=""):
    """The text that gives one loop cell its threshold offsets on an instance line, none for a seed of None."""
    if seed is None:
        return ""
    return " ".join(f"{prefix}{name}={value:.6g}" for name, value in mismatch(seed)[cell].items())


def code_bits(code):
    """The nine DAC inputs of a two's complement trim code, bit 0 first."""
    if not LOWEST <= code <= HIGHEST:
        raise SimulationError(f"trim code {code} lies outside {LOWEST} to {HIGHEST}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def loop_lines(code, seed=SEED, vdd="vdd", vss="0", trun=1, tcal=0, tag="", drive=None, power_up=None):
    """Trim DAC, replica and error amplifier at a static trim, run or calibration level, driving vx.

    The bench drives trun, tcal and the trim bits through 1k like the logic's outputs. The hold node gets
    only its wire load here. Every net and element name takes the tag, so a deck can hold two loops. drive
    names the net that ctle_tune drives, when the bench breaks the loop between it and vx. With power_up
    (ramp, release) every logic level follows the supply's ramp and trun rises at the release.
    """
    def level(value, rise=None):
        if power_up is None:
            return f"{{vdd*{value}}}"
        if rise is None:
            return f"pwl(0 0 {power_up[0]:.6g} {{vdd*{value}}})"
        return f"pwl(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {{vdd}})"

    release = power_up[1] if power_up and trun else None
    lines = [f"vtrun{tag} trund{tag} {vss} {level(trun, release)}", f"rtrun{tag} trund{tag} trun{tag} 1k",
             f"vtcal{tag} tcald{tag} {vss} {level(tcal)}", f"rtcal{tag} tcald{tag} tcal{tag} 1k"]
    for bit, value in enumerate(code_bits(code)):
        lines += [f"vtc{bit}{tag} tcd{bit}{tag} {vss} {level(value)}", f"rtc{bit}{tag} tcd{bit}{tag} tc{bit}{tag} 1k"]
    bits = " ".join(f"tc{bit}{tag}" for bit in range(BITS))
    # the slice's wire loads on the loop's ports to and from the logic
    for net in ["trun", "tcal", "tcmp"] + [f"tc{bit}" for bit in range(BITS)]:
        lines.append(f"cw{net}{tag} {net}{tag} {vss} {{0.15f*wire*cfac}}")
    nets = f"repp{tag} repn{tag} rip{tag} rin{tag} tm{tag}"
    lines += [
        f"xtdac{tag} {bits} ttp{tag} ttn{tag} {vdd} {vss} thr_dac",
        f"xrep{tag} {nets} ttp{tag} ttn{tag} vx{tag} vtail{tag} tcal{tag} {vdd} {vss} ctle_replica "
        + parameters("ctle_replica", seed),
        f"xtune{tag} {nets} {drive or f'vx{tag}'} vtail{tag} trun{tag} tcal{tag} tcmp{tag} hold{tag} {vdd} {vss} "
        "ctle_tune " + parameters("ctle_tune", seed),
    ]
    return lines


def front_end(code, ctle_parameters="", nets="inp inn outp outn b0 b1 b2", vdd="vdd", vss="0", tag="", seed=SEED,
              drive=None, power_up=None):
    """Bias, the gm/g loop running at a trim code, and the ctle on the loop's vx, as every CTLE bench has them."""
    return [f"xbias{tag} vtail{tag} vbst1{tag} vbst2{tag} vcm{tag} {vdd} {vss} bias",
            *loop_lines(code, seed, vdd, vss, tag=tag, drive=drive, power_up=power_up),
            f"xctle{tag} {nets} vtail{tag} vbst1{tag} vbst2{tag} vx{tag} {vdd} {vss} ctle {ctle_parameters}".rstrip()]


@dataclass(frozen=True)
class Trim:
    code: int
    gain: float
    small_gain: float
    vx: float
    latched: bool
    history: tuple
    passes: tuple

    @property
    def error_pct(self):
        """The replica's gain over its input step against the loop's ratio, in percent."""
        return 100 * (self.gain / RATIO - 1)


def search_script(vdd):
    """Control lines that run training's search: PASSES passes of a 9-bit search, each with the loop held.

    Each pass holds the integrator where the last run left it (vhold through rhold stands for the 5 pF's charge,
    which an operating point cannot keep), zeroes the inputs, and finds the code from the most significant bit
    down, keeping a trial bit while the comparator says the trim is below its null. The code applied is the mean
    of the last two passes, rounded up, because a replica whose cross-coupled pair carries a large offset moves
    its null with the loop's own bias and can settle into an alternation between two codes.
    """
    high, half = f"{vdd:.6g}", f"{vdd / 2:.6g}"
    # the first search runs with the loop held at its low end, before it is released
    lines = [f"alter vtrun dc = 0", "op"]
    for index in range(PASSES):
        if index:
            lines += ["let held = v(hold)", "alter vhold dc = $&held", "alter rhold = 1"]
        lines += [f"alter vtcal dc = {high}"]
        # offset binary on two's complement: all clear is -256, so the sign bit starts high
        lines += [f"alter vtc{bit} dc = {high if bit == BITS - 1 else 0}" for bit in range(BITS)]
        for bit in reversed(range(BITS)):
            trial, clear = ("0", high) if bit == BITS - 1 else (high, "0")
            lines += [f"alter vtc{bit} dc = {trial}", "op", f"if v(tcmp) < {half}", f"alter vtc{bit} dc = {clear}", "end"]
        value = " + ".join(f"{1 << bit}*floor(v(tcd{bit})/{high} + 0.5)" for bit in range(BITS - 1))
        lines += [f"let pass_code = {value} - {1 << (BITS - 1)}*floor(v(tcd{BITS - 1})/{high} + 0.5)", "print pass_code",
                  f'set code{index} = "$&pass_code"']
        lines += ["alter rhold = 1e12", "alter vtcal dc = 0", f"alter vtrun dc = {high}", "op",
                  "let run_gain = (v(repp)-v(repn))/(v(rip)-v(rin))", "print run_gain"]
    lines += [f"let applied = floor(($code{PASSES - 2} + $code{PASSES - 1} + 1)/2) + {1 << BITS}"]
    for bit in range(BITS):
        lines += [f"let level = {high}*(floor(applied/{1 << bit}) - 2*floor(applied/{1 << (bit + 1)}))",
                  f"alter vtc{bit} dc = $&level"]
    lines += ["op"]
    return lines


def figures_script(vdd):
    """Control lines after the search: the code, the loop's state, and the replica's gain at its input step."""
    high = f"{vdd:.6g}"
    lines = [f"let trim_bit{bit} = v(tcd{bit})" for bit in range(BITS)]
    lines += ["let loop_vx = v(vx)", "let run_rep = v(repp)-v(repn)", "let run_in = v(rip)-v(rin)", "let held = v(hold)"]
    # small-signal gm over g of the replica node, from its devices; each side's drains and the crossed device
    lines += [
        "let g_side_n = 1/@r.xrep.rrn[resistance] + @n.xrep.nrefp[gds] + @n.xrep.npadp[gds] + @n.xrep.nxp[gds] - @n.xrep.nxp[gm]",
        "let g_side_p = 1/@r.xrep.rrp[resistance] + @n.xrep.nrefn[gds] + @n.xrep.npadn[gds] + @n.xrep.nxn[gds] - @n.xrep.nxn[gm]",
        "let small_gain = (@n.xrep.nrefp[gm] + @n.xrep.nrefn[gm])/(g_side_n + g_side_p)",
    ]
    lines += ["print " + " ".join(f"trim_bit{bit}" for bit in range(BITS)),
              "print loop_vx run_rep run_in small_gain g_side_n g_side_p"]
    # the same vx with the inputs at zero gives the replica's offset, so the step is what the loop holds
    lines += ["alter vhold dc = $&held", "alter rhold = 1", f"alter vtcal dc = {high}", "op", "let cal_rep = v(repp)-v(repn)",
              "let cal_in = v(rip)-v(rin)", "print cal_rep cal_in"]
    return lines


def search_deck(corner, seed=SEED):
    """Bias and the loop alone: vx drives gates only, so the CTLE adds nothing to these operating points."""
    body = ["vdd vdd 0 {vdd}", "xbias vtail vbst1 vbst2 vcm vdd 0 bias", *loop_lines(0, seed),
            "vhold hs 0 0", "rhold hs hold 1e12"]
    control = [".control", *search_script(corner.vdd), *figures_script(corner.vdd), ".endc"]
    return spice.deck(corner, "\n".join(body + control), f"gm/g loop trim search, {label(seed)}")


def label(seed):
    return "nominal circuit" if seed is None else f"seed {seed}"


def decode(found, vdd):
    """The trim code from the DAC inputs that the search left, each read as a level of the supply."""
    missing = [f"trim_bit{bit}" for bit in range(BITS) if f"trim_bit{bit}" not in found]
    if missing:
        raise SimulationError(f"the search printed no {', '.join(missing)}")
    if not vdd > 0:
        raise SimulationError(f"the supply of {vdd} V gives no logic levels")
    bits = []
    for bit in range(BITS):
        level = found[f"trim_bit{bit}"]
        if not (abs(level) < 0.1 * vdd or abs(level - vdd) < 0.1 * vdd):
            raise SimulationError(f"trim input {bit} sits at {level:.4g} V, away from both rails")
        bits.append(int(level > 0.5 * vdd))
    code = sum(bit << index for index, bit in enumerate(bits))
    return code - (1 << BITS) if bits[-1] else code


def search(corner, seed=SEED, folder=None, name=None):
    """Training's trim search on transistors at one corner and seed."""
    folder = Path(folder or corner.folder)
    name = name or ("tune_search_nominal" if seed is None else f"tune_search{seed}")
    log, _ = spice.run(search_deck(corner, seed), name, folder)
    found = spice.values(log)
    code = decode(found, corner.vdd)
    gains = tuple(float(value) for value in re.findall(r"^run_gain\s*=\s*(\S+)", log, re.M))
    passes = tuple(round(float(value)) for value in re.findall(r"^pass_code\s*=\s*(\S+)", log, re.M))
    if len(passes) != PASSES:
        raise SimulationError(f"{name}: {len(passes)} pass codes printed, not {PASSES}")
    if code != (passes[-2] + passes[-1] + 1) // 2:
        raise SimulationError(f"{name}: the applied code {code} is not the mean of the last two passes {passes[-2:]}")
    if len(gains) != PASSES:
        raise SimulationError(f"{name}: {len(gains)} run gains printed, not {PASSES}")
    for key in ("loop_vx", "run_rep", "run_in", "cal_rep", "cal_in", "small_gain", "g_side_n", "g_side_p"):
        if key not in found:
            raise SimulationError(f"{name}: the search printed no {key}")
    # the mux switches pass the summing network's current, so the zeroed input is not exactly zero
    step_in = found["run_in"] - found["cal_in"]
    if abs(step_in) < 1e-3:
        raise SimulationError(f"{name}: the replica's input step is {step_in:.3g} V")
    step = (found["run_rep"] - found["cal_rep"]) / step_in
    latched = found["g_side_n"] + found["g_side_p"] <= 0 or not 0 < step < 4 * RATIO
    return Trim(code, step, found["small_gain"], found["loop_vx"], latched, gains, passes)


def tuned(corner, seed=SEED, folder=None):
    """The search that a bench runs once before its CTLE decks, refused where training would refuse its code."""
    trim = search(corner, seed, folder)
    if trim.latched:
        raise SimulationError(f"the gm/g replica latched in the trim search, {label(seed)} (code {trim.code})")
    if trim.code in (LOWEST, HIGHEST):
        raise SimulationError(f"the trim search, {label(seed)}, ran to full scale (code {trim.code})")
    print(f"gm/g loop, {label(seed)}: trim code {trim.code}, replica gain {trim.gain:.4f} ({trim.error_pct:+.2f} %), "
          f"vx {trim.vx * 1e3:.1f} mV, passes {trim.passes}", file=sys.stderr)
    return trim


def phase_margin(freq, loop):
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain that is positive at low frequency."""
    freq, loop = np.asarray(freq, dtype=float), np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or loop.shape != freq.shape or freq.size < 3:
        raise SimulationError("a loop gain needs one value at each of three frequencies or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise SimulationError("the loop gain is garbled")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise SimulationError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not -120 < phase[0] < 60:
        raise SimulationError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop feeds back positively")
    if magnitude[0] <= 1:
        raise SimulationError(f"the loop gain is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, below 1 from the start")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise SimulationError("the loop gain never falls below 1 in the sweep")
    k = below[0]
    if np.any(magnitude[k:] >= 1):
        again = freq[k + np.flatnonzero(magnitude[k:] >= 1)[0]]
        raise SimulationError(f"the loop gain rises back to 1 at {again:.3g} Hz")
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))
    return float(180 + phase[k - 1] + share * (phase[k] - phase[k - 1])), unity


def settling_time(time, wave, band=SETTLE_BAND, share=0.5):
    """Time from the start of a run until the wave stays within band of its last value.

    The wave must have settled inside the first share of the run, so that its last value is a final one.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape or time.size < 3:
        raise SimulationError("a settling record needs one value at each of three instants or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise SimulationError("the settling record is garbled")
    if not band > 0:
        raise SimulationError(f"a settling band of {band} V")
    error = np.abs(wave - wave[-1])
    outside = np.flatnonzero(error > band)
    if not outside.size:
        raise SimulationError("the wave never leaves its settling band, so it shows no settling")
    k = outside[-1]
    when = float(np.interp(band, [error[k + 1], error[k]], [time[k + 1], time[k]]))
    if when - time[0] > share * (time[-1] - time[0]):
        span = time[-1] - time[0]
        raise SimulationError(f"the wave settles only {when * 1e9:.4g} ns into a run of {span * 1e9:.4g} ns")
    return when - time[0]
