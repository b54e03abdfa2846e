import re
import sys
from pathlib import Path

import numpy as np

from benches import offset
from model import channel, eye, farend, prbs
from model.spice import ROOT, SimulationError, corner_from_environment, cpu_seconds, deck, read_raw, run, run_steady, values

CODES = range(8)
REFERENCE = 50e6
NYQUIST = 8e9
BAND = (0.5e9, 8e9)
INTEGRATING = ("a1", "a2", "b1", "b2", "out")
SLICERS = 12

# one draw of the CTLE's matched pairs, the same at every corner, as on one die
SEED = 25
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

# output bus and twelve slicers held in precharge, thresholds at 0.45 V through a DAC-like 10k
LOAD = [
    "cbusp outp 0 {6f*wire*cfac}",
    "cbusn outn 0 {6f*wire*cfac}",
    "vck ckd 0 0",
    "rck ckd ck 50",
    "vth thd 0 0.45",
    "rthp thd thp 10k",
    "rthn thd thn 10k",
] + [f"xslicer{k} outp outn thp thn ck q{k} qb{k} vddb 0 slicer" for k in range(SLICERS)]


def matched_devices(cell=ROOT / "cells" / "ctle.sp"):
    """(parameter, fins) of every CTLE device that takes a threshold offset, in the order of the cell."""
    found = []
    for line in Path(cell).read_text().splitlines():
        names = re.findall(r"\bdvt_\w+=\{(\w+)\}", line)
        if not names or not line.lower().startswith("x"):
            continue
        fins = re.search(r"\bfins=(\d+)", line)
        if not fins:
            raise SimulationError(f"{Path(cell).name}: {names[0]} has no fin count")
        found += [(name, int(fins[1])) for name in names]
    if not found:
        raise SimulationError(f"{Path(cell).name} has no device with a threshold offset")
    return found


def mismatch_text(seed=SEED, prefix=""):
    """Parameters for a ctle instance line (prefix "ctle_" on rx_slice), sigma 25 mV over the root of the fins."""
    drawn = offset.mismatch(seed, matched_devices())
    return " ".join(f"{prefix}{name}={value:.6g}" for name, value in drawn.items())


def transfer(waves, plus, minus):
    """Frequency and the complex difference of two vectors of a raw file."""
    missing = [name for name in ("frequency", plus, minus) if name not in waves]
    if missing:
        raise SimulationError(f"the raw data lacks {', '.join(missing)}")
    freq = np.asarray(waves["frequency"], dtype=float)
    h = np.asarray(waves[plus]) - np.asarray(waves[minus])
    check(freq, h)
    return freq, h


def check(freq, h):
    freq = np.asarray(freq)
    h = np.asarray(h)
    if freq.ndim != 1 or h.shape != freq.shape:
        raise SimulationError(f"frequency and response differ in shape ({freq.shape} and {h.shape})")
    if len(freq) < 3:
        raise SimulationError("fewer than three frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise SimulationError("the response holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise SimulationError("the frequencies do not rise")
    if np.any(np.abs(h) == 0):
        raise SimulationError("the response is zero at some frequency")


def level_db(freq, h, at):
    """Gain in dB at one frequency, interpolated on a log-frequency axis."""
    check(freq, h)
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise SimulationError(f"{at:.4g} Hz lies outside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    return float(np.interp(np.log(at), np.log(freq), 20 * np.log10(np.abs(h))))


def boost_db(freq, h, at=NYQUIST, reference=REFERENCE):
    return level_db(freq, h, at) - level_db(freq, h, reference)


def group_delay(freq, h):
    """-d(phase)/d(omega) in seconds, from the unwrapped phase."""
    check(freq, h)
    phase = np.unwrap(np.angle(h))
    return -np.gradient(phase, 2 * np.pi * np.asarray(freq))


def gd_spread(freq, h, low=BAND[0], high=BAND[1]):
    """Largest minus smallest group delay between low and high, in seconds."""
    delay = group_delay(freq, h)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 3 or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise SimulationError(f"the sweep does not cover {low:.4g} to {high:.4g} Hz with three points")
    return float(delay[inside].max() - delay[inside].min())


def bandwidth(freq, h, reference=REFERENCE):
    """First frequency above the reference where the gain is 3 dB below its value there."""
    base = level_db(freq, h, reference)
    magnitude = 20 * np.log10(np.abs(h)) - base
    above = np.flatnonzero((freq > reference) & (magnitude <= -3))
    if len(above) == 0:
        raise SimulationError("the gain never falls 3 dB below its low-frequency value")
    k = above[0]
    if freq[k - 1] < reference:
        raise SimulationError("the gain is already 3 dB down next to the reference")
    return float(np.exp(np.interp(-3, [magnitude[k], magnitude[k - 1]], [np.log(freq[k]), np.log(freq[k - 1])])))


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


def bench(code, analysis, source=None):
    """Far end, rx_term, bias and ctle with its load; the ctle and bias have a supply of their own."""
    bits = [(code >> k) & 1 for k in range(3)]
    if source is None:
        source = [
            "* far end, 100 ohm differential at the pad common mode",
            "vsrcp srcp 0 dc 0.35 ac 0.5",
            "vsrcn srcn 0 dc 0.35 ac 0.5 180",
            "rsrcp srcp padp 50 noisy=0",
            "rsrcn srcn padn 50 noisy=0",
        ]
    lines = [
        "vctle vdda 0 {vdd}",
        "vrest vddb 0 {vdd}",
        *source,
        "* calibration off and the boost code, through a driver's resistance",
        "vcal cald 0 0",
        "rcal cald cal 1k",
        "vcalb calbd 0 {vdd}",
        "rcalb calbd calb 1k",
    ]
    lines += code_lines(bits)
    lines += [
        "xterm padp padn inp inn cal calb vcm vddb 0 rx_term",
        "xbias vtail vbst1 vbst2 vcm vdda 0 bias",
        "xctle inp inn outp outn b0 b1 b2 vtail vbst1 vbst2 vdda 0 ctle " + mismatch_text(),
    ]
    return "\n".join(lines + LOAD) + "\n" + analysis


def code_lines(bits):
    return [f"vb{k} b{k}d 0 {{vdd*{bit}}}\nrb{k} b{k}d b{k} 1k" for k, bit in enumerate(bits)]


def ac_run(corner, code):
    name = f"ctle_code{code}"
    analysis = (f".control\nop\nwrite {name}_op.raw\nac dec 100 10meg 40g\n"
                f"write {name}.raw v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn)\n.endc\n")
    text = deck(corner, bench(code, analysis), f"ctle bench, boost code {code}", includes=["cells/ctle.sp"])
    run(text, name, corner.folder)
    return read_raw(corner.folder / f"{name}_op.raw"), read_raw(corner.folder / f"{name}.raw")


def driven(analysis, code=0):
    """The ctle at one boost code with its input driven from the bench around vcm."""
    lines = [
        "vctle vdda 0 {vdd}",
        "vrest vddb 0 {vdd}",
        "xbias vtail vbst1 vbst2 vcm vdda 0 bias",
        "* the source sets the differential input, half on each side",
        "vin vin 0 dc 0 ac 1",
        "einp inpd vcm vin 0 0.5",
        "einn innd vcm vin 0 -0.5",
        "rinp inpd inp 50 noisy=0",
        "rinn innd inn 50 noisy=0",
        *code_lines([(code >> k) & 1 for k in range(3)]),
        "xctle inp inn outp outn b0 b1 b2 vtail vbst1 vbst2 vdda 0 ctle " + mismatch_text(),
    ]
    return "\n".join(lines + LOAD) + "\n" + analysis


def noise_run(corner, code=0, folder=None):
    """Frequency, output and input-referred noise densities (V/rtHz) of the ctle at one code."""
    name = f"ctle_noise{code}"
    folder = corner.folder if folder is None else folder
    # KLU gives wrong .noise results, so this deck asks for the sparse solver.
    analysis = (f".options sparse\n.control\nnoise v(outp,outn) vin {NOISE_SWEEP}\n"
                f"setplot noise1\nwrite {name}.raw onoise_spectrum inoise_spectrum\n.endc\n")
    text = deck(corner, driven(analysis, code), f"ctle noise, code {code}", includes=["cells/ctle.sp"])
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


def sweep_run(corner, code=0):
    name = f"ctle_dc{code}"
    analysis = f".control\ndc vin -0.3 0.3 0.005\nwrite {name}.raw v(outp) v(outn) v(inp) v(inn)\n.endc\n"
    text = deck(corner, driven(analysis, code), f"ctle DC transfer, code {code}", includes=["cells/ctle.sp"])
    run(text, name, corner.folder)
    waves = read_raw(corner.folder / f"{name}.raw")
    for vector in ("v(outp)", "v(outn)", "v(inp)", "v(inn)"):
        if vector not in waves:
            raise SimulationError(f"the DC sweep lacks {vector}")
    return waves["v(inp)"] - waves["v(inn)"], waves["v(outp)"] - waves["v(outn)"]


def eye_run(corner, code, scale, path):
    """Smallest sub-eye at the ctle output, in volts, with the whole far end at `scale` of its swing."""
    name = f"ctle_eye{code}_{round(scale * 100)}"
    source, sent = [], {}
    for role, order in farend.STREAMS.items():
        sent[role] = prbs.symbols(order, EYE_SYMBOLS)
        source.append(farend.source(role, *channel.FAR_END_NODES[role], sent[role], EYE_START, swing=farend.SWING * scale))
    source.append(channel.bench_lines(path))
    # a 2 ps ceiling moved the front end's eye by under 1 mV against 1 ps, at half the time
    analysis = f".option klu\n.tran 1p {EYE_STOP:.6g} 0 2p\n.control\nrun\nwrite {name}.raw v(outp) v(outn)\n.endc\n"
    text = deck(corner, bench(code, analysis, source), f"ctle eye, boost code {code}, {scale:g} of the swing",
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


def main():
    corner = corner_from_environment()
    top = max(CODES)
    path = channel.write_netlist(corner.folder, LOSS_DB)
    eyes = {scale: eye_run(corner, top, scale, path) for scale in (1.0, SMALL)}
    runs = {code: ac_run(corner, code) for code in CODES}
    noises = {code: noise_run(corner, code) for code in CODES}
    sweeps = {code: sweep_run(corner, code) for code in (min(CODES), top)}

    boosts, spreads, modes = {}, {}, {}
    for code, (operating, waves) in runs.items():
        freq, h = transfer(waves, "v(outp)", "v(outn)")
        h = h / transfer(waves, "v(srcp)", "v(srcn)")[1]
        boosts[code] = boost_db(freq, h)
        spreads[code] = gd_spread(freq, h)
        modes[code] = common_modes(operating)
        if code == 0:
            own = transfer(waves, "v(outp)", "v(outn)")[1] / transfer(waves, "v(inp)", "v(inn)")[1]
            dc_gain = level_db(freq, own, REFERENCE)
            width = bandwidth(freq, own)
            if "i(vctle)" not in operating:
                raise SimulationError("the operating point lacks i(vctle)")
            power = -operating["i(vctle)"][0] * corner.vdd

    shift = max(max(modes[code][node] for code in CODES) - min(modes[code][node] for code in CODES) for node in INTEGRATING)
    worst_code, spread = worst(spreads)
    figures = {
        "boost_top_db": boosts[top],
        "boost_bottom_db": boosts[min(CODES)],
        "boost_codes": rising_codes(boosts),
        "gd_spread_ps": spread * 1e12,
        "gd_spread_code": worst_code,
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
    }
    output_noise = {code: integrated(freq, out, *NOISE_BAND) for code, (freq, out, _) in noises.items()}
    figures["noise_out_uv"] = worst(output_noise)[1] * 1e6
    for code in CODES:
        figures[f"boost_code{code}_db"] = boosts[code]
        figures[f"noise_out_code{code}_uv"] = output_noise[code] * 1e6
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as failure:
        print(f"ctle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
