"""What the slice's benches share: seeded threshold mismatch, the CTLE driven on its own with its slicer load, its
output common mode, and the seeds of the lane's slicers."""

import re
from pathlib import Path

import numpy as np

from benches import tuning
from model import spice
from model.spice import ROOT, SimulationError

SIGMA_VT = 25e-3
# one draw of the CTLE's matched pairs, the same at every corner, as on one die
CTLE_SEED = 25
LANE_SEEDS = tuple(range(100, 112))
SLICERS = 12
# A slicer's DFE ports tp0..tp2, tn0..tn2 and vtap held at ground: tap pairs and tap tails off, as at h1 = 0.
TAP_OFF = "0 0 0 0 0 0 0"


def tap_ports(tag):
    """The DFE ports of a slicer instance with the tap off, its own tap-net outputs tq and tqb left unloaded."""
    return f"{TAP_OFF} tq{tag} tqb{tag}"


# output bus and twelve slicers held in precharge, thresholds at 0.45 V through a DAC-like 10k
BUS = ["cbusp outp 0 {6f*wire*cfac}", "cbusn outn 0 {6f*wire*cfac}"]
LOAD = BUS + [
    "vck ckd 0 0",
    "rck ckd ck 50",
    "vth thd 0 0.45",
    "rthp thd thp 10k",
    "rthn thd thn 10k",
] + [f"xslicer{k} outp outn thp thn ck q{k} qb{k} {tap_ports(k)} vddb 0 slicer" for k in range(SLICERS)]


def mismatch(seed, devices):
    """{parameter: threshold offset in V} for one seed, sigma 25 mV over the root of the fin count."""
    draw = np.random.default_rng(seed).standard_normal(len(devices))
    return {name: SIGMA_VT / np.sqrt(fins) * value for (name, fins), value in zip(devices, draw)}


def ctle_devices(cell=ROOT / "cells" / "ctle.sp"):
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


def ctle_mismatch(seed=CTLE_SEED, prefix=""):
    """Parameters for a ctle instance line (prefix "ctle_" on rx_slice), sigma 25 mV over the root of the fins.

    A seed of None gives the nominal circuit, every offset at the cell's default of zero.
    """
    if seed is None:
        return ""
    drawn = mismatch(seed, ctle_devices())
    return " ".join(f"{prefix}{name}={value:.6g}" for name, value in drawn.items())


def code_lines(bits):
    return [f"vb{k} b{k}d 0 {{vdd*{bit}}}\nrb{k} b{k}d b{k} 1k" for k, bit in enumerate(bits)]


def bench(code, analysis, trim, source=None, drive=None, nominal=False):
    """Far end, rx_term, bias, gm/g loop and ctle with its load; the ctle, bias and loop have a supply of their own.

    nominal leaves out the threshold offsets of both the ctle and the loop.
    """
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
        *tuning.front_end(trim, ctle_mismatch(None if nominal else CTLE_SEED), vdd="vdda", drive=drive,
                          seed=None if nominal else tuning.SEED),
    ]
    return "\n".join(lines + LOAD) + "\n" + analysis


def driven(analysis, trim, code=0, power_up=None, load=LOAD):
    """The ctle at one boost code with its input driven from the bench around vcm."""
    supply = "{vdd}" if power_up is None else f"pwl(0 0 {power_up[0]:.6g} {{vdd}})"
    lines = [
        f"vctle vdda 0 {supply}",
        f"vrest vddb 0 {supply}",
        "* the source sets the differential input, half on each side",
        "vin vin 0 dc 0 ac 1",
        "einp inpd vcm vin 0 0.5",
        "einn innd vcm vin 0 -0.5",
        "rinp inpd inp 50 noisy=0",
        "rinn innd inn 50 noisy=0",
        *code_lines([(code >> k) & 1 for k in range(3)]),
        *tuning.front_end(trim, ctle_mismatch(), vdd="vdda", power_up=power_up),
    ]
    return "\n".join(lines + load) + "\n" + analysis


def common_mode(corner, folder, trim, codes=range(8)):
    """Output common mode of the ctle (V), with its seeded mismatch, its load and its loop at the trim code, averaged
    over the boost codes."""
    lines = [".control"]
    for code in codes:
        lines += [f"alter vb{bit} dc = {corner.vdd * (code >> bit & 1):.6g}" for bit in range(3)]
        lines += ["op", f"let common{code} = (v(outp) + v(outn)) / 2", f"print common{code}"]
    lines.append(".endc")
    text = spice.deck(corner, driven("\n".join(lines), trim), "ctle output common mode", includes=["cells/ctle.sp"])
    log, _ = spice.run_steady(text, "common_mode", folder)
    found = spice.values(log)
    missing = [code for code in codes if f"common{code}" not in found]
    if missing:
        raise SimulationError(f"common_mode: no operating point at boost code {missing[0]}")
    return float(np.mean([found[f"common{code}"] for code in codes]))
