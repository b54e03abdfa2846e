"""Pad termination bench: rx_term from a 100 ohm differential source into the CTLE input, in use and in calibration."""

import sys

import numpy as np

from benches import tuning
from model import spice

REFERENCE_HZ = 100e6
BAND_HZ = (50e6, 8e9)
LEAK_HZ = 8e9
CORNER = 1 / np.sqrt(2)

# ctle at code 0 on its own bias and gm/g loop, driving the bus and twelve slicers in precharge
BUS = """
Rcode{tag} low code{tag} 100
Cbusp{tag} outp{tag} 0 {{6f*wire*cfac}}
Cbusn{tag} outn{tag} 0 {{6f*wire*cfac}}
Rth{tag} threshold th{tag} 100k
"""

SLICER = "Xslicer{tag}_{index} outp{tag} outn{tag} th{tag} th{tag} code{tag} q{tag}_{index} qb{tag}_{index} 0 0 0 0 0 0 0 tq{tag}_{index} tqb{tag}_{index} vdd 0 slicer\n"

CIRCUIT = """
Vsp{tag} sp{tag} 0 dc 0.35 ac 0.5
Vsn{tag} sn{tag} 0 dc 0.35 ac 0.5 180
Rsp{tag} sp{tag} padp{tag} 50
Rsn{tag} sn{tag} padn{tag} 50
Rcal{tag} {cal} cal{tag} 100
Rcalb{tag} {calb} calb{tag} 100
Xterm{tag} padp{tag} padn{tag} inp{tag} inn{tag} cal{tag} calb{tag} vcm{tag} vdd 0 rx_term
"""

BODY = """
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Vthreshold threshold 0 {vdd/2}
"""

CONTROL = """
.control
ac dec 100 1k 100g
write term.raw v(padp) v(padn) v(inp) v(inn) v(padpcal) v(padncal) v(inpcal) v(inncal)
.endc
"""


def _check(frequency, *responses):
    frequency = np.asarray(frequency, dtype=float)
    responses = [np.asarray(response, dtype=complex) for response in responses]
    if frequency.ndim != 1 or frequency.size < 2 or any(response.shape != frequency.shape for response in responses):
        raise ValueError("frequency and responses must be equal one-dimensional arrays")
    if not (np.isfinite(frequency).all() and all(np.isfinite(response).all() for response in responses)):
        raise ValueError("a frequency or response is not finite")
    if not (frequency > 0).all() or not (np.diff(frequency) > 0).all():
        raise ValueError("frequencies must be positive and rising")
    return frequency, responses


def _at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return np.interp(np.log(at), np.log(frequency), values)


def _crossing(frequency, level, start, step):
    """First frequency, walking from index start by step, where level drops below 1/sqrt(2), log-interpolated."""
    index = start
    while 0 <= index + step < len(frequency):
        here, there = level[index], level[index + step]
        if here >= CORNER > there:
            share = (np.log(here) - np.log(CORNER)) / (np.log(here) - np.log(there))
            return float(np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + step]) - np.log(frequency[index]))))
        index += step
    raise ValueError("the response never falls 3 dB below its reference")


def corners(frequency, transfer, reference=REFERENCE_HZ):
    """(low, high) -3 dB frequencies of a band-pass response about its value at the reference frequency."""
    frequency, (transfer,) = _check(frequency, transfer)
    magnitude = np.abs(transfer)
    middle = _at(frequency, magnitude, reference)
    if middle <= 0:
        raise ValueError("the response is zero at the reference frequency")
    level = magnitude / middle
    start = int(np.searchsorted(frequency, reference))
    return _crossing(frequency, level, start, -1), _crossing(frequency, level, start - 1, 1)


def return_loss_db(frequency, reflection, band=BAND_HZ):
    """Smallest return loss over the band, the band's edges interpolated."""
    frequency, (reflection,) = _check(frequency, reflection)
    low, high = band
    if not low < high:
        raise ValueError("the band is empty")
    magnitude = np.abs(reflection)
    inside = (frequency > low) & (frequency < high)
    worst = max(_at(frequency, magnitude, low), _at(frequency, magnitude, high), magnitude[inside].max(initial=0))
    return float(-20 * np.log10(worst)) if worst > 0 else float("inf")


def reflection(pad, source):
    """Reflection at a port driven through the reference impedance, from its voltage and the source's open-circuit voltage."""
    pad = np.asarray(pad, dtype=complex)
    source = np.asarray(source, dtype=complex)
    if np.any(source == 0):
        raise ValueError("the source voltage is zero")
    return 2 * pad / source - 1


def ratio_at(frequency, output, driven, at=LEAK_HZ):
    """|output / driven| at one frequency."""
    frequency, (output, driven) = _check(frequency, output, driven)
    if np.any(driven == 0):
        raise ValueError("the driven response is zero")
    return float(_at(frequency, np.abs(output / driven), at))


def measure(waves):
    """Figures from the raw vectors of the deck."""
    missing = [name for name in ("frequency", "v(padp)", "v(padn)", "v(inp)", "v(inn)", "v(padpcal)", "v(padncal)",
                                 "v(inpcal)", "v(inncal)") if name not in waves]
    if missing:
        raise ValueError(f"missing vectors {missing}")
    frequency = waves["frequency"]
    pad = waves["v(padp)"] - waves["v(padn)"]
    ctle = waves["v(inp)"] - waves["v(inn)"]
    low, high = corners(frequency, ctle)
    return {
        "corner_mhz": low / 1e6,
        "return_loss_db": return_loss_db(frequency, reflection(pad, 1.0)),
        "leak_pct": 100 * ratio_at(frequency, waves["v(inpcal)"] - waves["v(inncal)"],
                                   waves["v(padpcal)"] - waves["v(padncal)"]),
        "pole_ghz": high / 1e9,
    }


def load(tag, trim):
    """The CTLE with its bias and loop, the bus and twelve slicers, for the copy of the circuit named tag."""
    nets = f"inp{tag} inn{tag} outp{tag} outn{tag} code{tag} code{tag} code{tag}"
    text = "\n".join(tuning.front_end(trim, nets=nets, tag=tag)) + BUS.format(tag=tag)
    return text + "".join(SLICER.format(tag=tag, index=index) for index in range(12))


def deck(corner, trim):
    body = BODY
    for tag, cal, calb in (("", "low", "high"), ("cal", "high", "low")):
        body += CIRCUIT.format(tag=tag, cal=cal, calb=calb) + load(tag, trim)
    return spice.deck(corner, body + CONTROL, "rx_term termination, coupling and calibration leak",
                      includes=["cells/ctle.sp"])


def main():
    corner = spice.corner_from_environment()
    trim = tuning.tuned(corner).code
    _, waves = spice.run(deck(corner, trim), "term", corner.folder, raw="term.raw")
    for name, value in measure(waves).items():
        print(f"{name} = {value:.6g}")
    print(f"tune_code = {trim}")
    print(f"cpu_s = {spice.cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"term bench failed: {error}", file=sys.stderr)
        sys.exit(1)
