"""Figures for the datasheet, drawn from the files that the benches leave in their run folders."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

UI = 62.5e-12


def eye(source, target, title):
    """The slicer-input waveform of a lane run folded over two UI about its eye centres."""
    data = np.load(source)
    time, wave, levels = data["time"], data["differential"], data["levels"]
    first, delay = float(data["first"]), float(data["delay"])
    grid = np.linspace(-UI, UI, 161)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index in range(1, len(levels) - 1):
        centre = first + (index + 0.5) * UI + delay
        axes.plot(grid / UI, np.interp(centre + grid, time, wave) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.6)
    for trip in data["trips"]:
        axes.axhline(trip, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, target)


def ctle(folder, target, title):
    """Gain over its 50 MHz level and group delay from the pad of the ctle bench's AC runs of the nominal circuit, one
    trace a boost code."""
    from model import response as bench
    from model.spice import read_raw
    from model.tables import CODES

    figure, (gain, delay) = plt.subplots(2, 1, figsize=(5.5, 5.2), dpi=80, sharex=True)
    for code in range(CODES):
        waves = read_raw(Path(folder) / f"ctle_nominal{code}.raw")
        frequency, response = bench.transfer(waves, "v(outp)", "v(outn)")
        response = response / bench.transfer(waves, "v(padp)", "v(padn)")[1]
        shown = (frequency >= 0.1e9) & (frequency <= 20e9)
        band = (frequency >= bench.BAND[0]) & (frequency <= bench.BAND[1])
        level = 20 * np.log10(np.abs(response)) - bench.level_db(frequency, response, bench.REFERENCE)
        gain.semilogx(frequency[shown] / 1e9, level[shown], linewidth=1, label=str(code))
        delay.semilogx(frequency[band] / 1e9, bench.group_delay(frequency, response)[band] * 1e12, linewidth=1)
    for axes in (gain, delay):
        axes.axvline(8, color="gray", linewidth=0.5)
        axes.grid(True, which="both", linewidth=0.3)
    gain.set_ylabel("gain over 50 MHz (dB)")
    delay.set_ylabel("group delay (ps)")
    delay.set_xlabel("frequency (GHz)")
    gain.legend(title="code", ncol=4, fontsize=7, title_fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save(figure, target)


def margin(folder, target, title):
    """Smallest sub-eye at 1e-12 against the sampling instant, every boost code, from a model run's margins.npz."""
    data = np.load(Path(folder) / "margins.npz")
    times, heights, circuit, common = data["times"], data["heights"], data["circuit"], data["common"]
    chosen, ui = int(data["code"]), float(data["ui"])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(heights)))
    for code, colour in enumerate(colours):
        offset = (times[code] - common[code]) / ui
        width = 2.2 if code == chosen else 0.9
        axes.plot(offset, heights[code], color=colour, linewidth=width, label=str(code))
        if code == chosen:
            axes.plot(offset, circuit[code], color=colour, linewidth=width, linestyle="--", label=f"{code}, own noise")
    axes.axhline(20, color="tab:red", linewidth=0.8)
    axes.axhline(0, color="black", linewidth=0.5)
    for edge in (-0.15, 0.15):
        axes.axvline(edge, color="gray", linewidth=0.6, linestyle=":")
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(max(np.min(heights), -60) - 5, max(np.max(heights), 20) + 5)
    axes.set_xlabel("sampling instant from the code's common instant (UI)")
    axes.set_ylabel("smallest sub-eye at 1e-12 (mV)")
    axes.legend(title="boost code", fontsize=7, title_fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(linewidth=0.3)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    save(figure, target)


def training(source, target, title):
    """Step of the training sequencer against time, and each boost code's margin once its width is checked."""
    import csv

    steps = ("tune", "calibrate", "settle", "level", "place", "lock", "search", "centre", "width", "apply", "relock",
             "verify", "done", "failed")
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"time_us", "step", "code", "margin_lsb", "eligible"}:
        raise ValueError(f"{source} is not a training trace")
    path = [(float(row["time_us"]), steps.index(row["step"])) for row in rows if row["step"] in steps]
    measured = [(float(row["time_us"]), int(row["code"]), int(row["margin_lsb"]), row["eligible"] == "1")
                for row in rows if row["step"] == "measured"]
    if not path or not measured:
        raise ValueError(f"{source} holds no steps or no measured code")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=80, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    times, indices = zip(*path)
    upper.step(times, indices, where="post", color="tab:blue", linewidth=1)
    upper.set_yticks(range(len(steps)), steps, fontsize=7)
    upper.set_ylim(-0.5, len(steps) - 0.5)
    upper.grid(alpha=0.3)
    for time, code, margin, eligible in measured:
        lower.plot(time, margin, "o", color="tab:green" if eligible else "tab:red", fillstyle="full" if eligible else "none")
        lower.annotate(str(code), (time, margin), textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7)
    lower.set_ylim(0, max(margin for _, _, margin, _ in measured) * 1.3 + 1)
    lower.set_ylabel("margin (LSB)")
    lower.set_xlabel("time from reset release (us)")
    lower.grid(alpha=0.3)
    lower.set_title("boost code margins: filled where eligible", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save(figure, target)


def save(figure, target):
    """PNG in a 64-colour palette, which keeps a plot of many thin lines small."""
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(64).save(target, optimize=True)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "ctle", "margin", "training"])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    {"eye": eye, "ctle": ctle, "margin": margin, "training": training}[options.kind](options.source, options.target,
                                                                              options.title)


if __name__ == "__main__":
    main()
