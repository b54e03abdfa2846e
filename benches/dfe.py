"""The one-tap DFE in slicer_bank: the tap's signed weight on every hop at full h1, its step over the codes of
dfe_dac, and the loop of one UI from a slicer's decision to the next phase's clock pin."""

import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from benches import offset
from model import spice

PHASES = 4
SLICERS = 12
THRESHOLDS = 3
BITS = 6
FULL = (1 << BITS) - 1
UI = 62.5e-12
PERIOD = PHASES * UI
RAMP = 25e-12
SOURCE_OHMS = 50
CLOCK_LOAD = "{3f*wire*cfac}"
COMMON_MODE = 0.45
OPTIONS = ".options reltol=1e-4 noopiter gminsteps=0 rshunt=1e9"

# A trip point is found from two trial inputs by the latch's own differential: while both trials are still
# small signals their differentials at one instant of regeneration are in proportion to the input's distance from
# the trip, so the zero of the line through them is the trip. The read waits for 150 mV because the tap's own edge
# puts a few mV on the latch early in the evaluation. The weight curve's search ends once a pair 2 mV apart is
# decided apart. The bank's trials stay 20 mV apart, because a second bank run would double the bench's time.
LINEAR_LEVEL = 0.15
WINDOW = 120e-12
SPACINGS = (4e-3, 1e-3)
TRUSTED = 4
TRIP_SPACING = 10e-3
JUMP = 0.1
MAX_PASSES = 6

# bank runs, one symbol slot a phase; the bus holds each slot's value around its sample
FIRST_EDGE = 150e-12
WINDOW_CENTRE = 20e-12
BUS_EDGE = 8e-12
READ_AFTER = 180e-12
STEP = 2e-12
MAX_STEP = 2e-12
DRIVE = 0.3
LOOP_INPUT = 5e-3
TAP_CROSSING = 0.9

# weight against code on slicers of their own, vtap from the code sweep, tap inputs held at a = +3
CURVE_CODES = (0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 63)
CURVE_GUESS = 0.035
CURVE_KNEE = 0.1


class DfeError(ValueError):
    pass


# measurements

def thermometer(level):
    """The previous phase's three decisions (low, middle, high threshold) for a level of -3, -1, +1 or +3."""
    if level not in (-3, -1, 1, 3):
        raise DfeError(f"{level} is not a PAM4 level")
    return tuple(int(level > threshold) for threshold in (-2, 0, 2))


def weight(trip_high, trip_low, levels=(3, -3)):
    """Tap weight in V a unit of the previous level, from the trip points at two levels, signed."""
    high, low = levels
    values = np.array([trip_high, trip_low], dtype=float)
    if high == low or not np.all(np.isfinite(values)):
        raise DfeError("a weight needs finite trip points at two different levels")
    return float((trip_high - trip_low) / (high - low))


def linear_trip(inputs, differentials):
    """Trip point from two trial inputs and the latch differentials (V, against time since each trial's clock
    edge on one grid), read where the larger first reaches LINEAR_LEVEL. Returns the trip and whether the two
    trials were decided apart, in which case the trip is kept between them."""
    low, high = (float(value) for value in inputs)
    first, second = (np.asarray(wave, dtype=float) for wave in differentials)
    if first.shape != second.shape or first.ndim != 1 or first.size < 2:
        raise DfeError("a trip needs two differentials on one time grid")
    if not (np.isfinite(low) and np.isfinite(high) and np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise DfeError("a trial input or differential is not finite")
    if low == high:
        raise DfeError("the two trials are at one input")
    reached = np.flatnonzero(np.maximum(np.abs(first), np.abs(second)) >= LINEAR_LEVEL)
    if not reached.size:
        raise DfeError(f"neither trial's latch reached {LINEAR_LEVEL * 1e3:.0f} mV")
    at = reached[0]
    if first[at] == second[at]:
        raise DfeError("both trials gave the same differential")
    trip = low - first[at] * (high - low) / (second[at] - first[at])
    apart = bool(np.sign(first[-1]) != np.sign(second[-1]))
    if apart:
        trip = min(max(trip, min(low, high)), max(low, high))
    return float(trip), apart


def next_centre(centre, spacing, trip, bracketed):
    """Where the next pass puts its trials: at the fitted trip, or a jump towards it where the line through two
    trials on one side of the trip reaches too far to trust."""
    if bracketed or abs(trip - centre) <= TRUSTED * spacing:
        return trip
    return centre + np.sign(trip - centre) * min(abs(trip - centre), JUMP)


def code_steps(curve_vtap, curve_weight, vtap):
    """Weight at every code's vtap by a monotone cubic through the measured (vtap, weight) points, and the steps
    between consecutive codes."""
    curve_vtap = np.asarray(curve_vtap, dtype=float)
    curve_weight = np.asarray(curve_weight, dtype=float)
    vtap = np.asarray(vtap, dtype=float)
    if curve_vtap.ndim != 1 or curve_vtap.shape != curve_weight.shape or curve_vtap.size < 3:
        raise DfeError("the weight curve needs three (vtap, weight) points or more")
    if vtap.ndim != 1 or vtap.size < 2:
        raise DfeError("the code sweep needs two codes or more")
    if not (np.all(np.isfinite(curve_vtap)) and np.all(np.isfinite(curve_weight)) and np.all(np.isfinite(vtap))):
        raise DfeError("a vtap or weight is not finite")
    order = np.argsort(curve_vtap)
    if np.any(np.diff(curve_vtap[order]) <= 0):
        raise DfeError("two curve points share a vtap")
    low, high = curve_vtap[order][0], curve_vtap[order][-1]
    if vtap.min() < low - 1e-6 or vtap.max() > high + 1e-6:
        raise DfeError(f"codes reach vtap {vtap.min():.4g} to {vtap.max():.4g} V, outside the curve's {low:.4g} to {high:.4g} V")
    weights = PchipInterpolator(curve_vtap[order], curve_weight[order])(np.clip(vtap, low, high))
    return weights, np.diff(weights)


def crossing_after(time, wave, level, after, direction="rise"):
    """First crossing of level in the given direction after a time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2 or not np.all(np.isfinite(wave)):
        raise DfeError("a waveform needs equal, finite time and value arrays")
    if direction not in ("rise", "fall"):
        raise DfeError(f"unknown direction {direction}")
    above = wave >= level
    moves = (~above[:-1] & above[1:]) if direction == "rise" else (above[:-1] & ~above[1:])
    index = np.flatnonzero(moves & (time[1:] > after))
    if not index.size:
        raise DfeError(f"no {direction} through {level:.4g} V after {after * 1e12:.1f} ps")
    i = index[0]
    return float(time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i]))


def loop_slack(deadline, tap_times):
    """Slack of one hop: the next slicer's clock pin edge less the latest of the three tap nets."""
    tap_times = np.asarray(tap_times, dtype=float)
    if tap_times.size != THRESHOLDS or not np.all(np.isfinite(tap_times)) or not np.isfinite(deadline):
        raise DfeError("a hop needs one finite crossing for each of its three tap nets")
    return float(deadline - tap_times.max())


def average_power(time, current, vdd, start):
    """Mean power drawn from a supply whose source current is `current`, from start to the end of the run."""
    keep = time >= start
    if keep.sum() < 2:
        raise DfeError("no power window in the run")
    return float(-np.trapezoid(current[keep], time[keep]) / np.ptp(time[keep]) * vdd)


def latch_differential(time, waves, prefix, edge):
    """rstb less setb of one slicer on the WINDOW after its clock source's edge, on a 0.5 ps grid."""
    grid = edge + np.arange(0, WINDOW, 0.5e-12)
    return (np.interp(grid, time, waves[f"v({prefix}.rstb)"]) - np.interp(grid, time, waves[f"v({prefix}.setb)"]))


# bank decks

def slot_phase(slot):
    return slot % PHASES


def slot_edge(slot):
    """Source edge, 50 % point, of the clock of the slot's phase."""
    return FIRST_EDGE + slot * UI


def place(groups):
    """Bus values of a run and the first slot of each group of (phase, value) slots. Each group starts at the next
    slot of its first phase, and the slots between take that first slot's value."""
    values = [DRIVE if slot % 2 else -DRIVE for slot in range(PHASES)]
    starts = []
    for group in groups:
        phase, value = group[0]
        while slot_phase(len(values)) != phase:
            values.append(value)
        starts.append(len(values))
        for expected, (slot_phase_wanted, slot_value) in enumerate(group):
            if slot_phase(len(values)) != slot_phase_wanted:
                raise DfeError(f"a group's slot {expected} is of phase {slot_phase(len(values))}, not {slot_phase_wanted}")
            values.append(slot_value)
    values.append(DRIVE)
    return values, starts


def bus_source(values, stop):
    """PWL sources of outp and outn holding each slot's differential value around its sample."""
    points = [(0.0, values[0])]
    for slot, value in enumerate(values):
        start = slot_edge(slot) + WINDOW_CENTRE - UI / 2
        points += [(start, points[-1][1]), (start + BUS_EDGE, value)]
    points.append((stop, values[-1]))
    positive = " ".join(f"{time:.6g} {COMMON_MODE + value / 2:.9g}" for time, value in points)
    negative = " ".join(f"{time:.6g} {COMMON_MODE - value / 2:.9g}" for time, value in points)
    return [f"vbp outp 0 pwl({positive})", f"vbn outn 0 pwl({negative})"]


def code_sources(code):
    if not 0 <= code <= FULL:
        raise DfeError(f"h1 code {code} is outside {BITS} bits")
    return [f"vh{bit} h{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(BITS)]


def bank_deck(corner, values, code, title):
    """slicer_bank with dfe_dac and bias, clocks through 50 ohm and clk_buf, the bus from ideal sources.

    Every threshold DAC is at code 0, so each slicer trips at its tap's h1 a alone.
    """
    stop = slot_edge(len(values)) + READ_AFTER + 10e-12
    codes = " ".join(f"c{slicer}_{bit}" for slicer in range(SLICERS) for bit in range(offset.BITS))
    lines = ["vdd vdd 0 {vdd}", "vbank vddb 0 {vdd}", "vdac vddd 0 {vdd}", "vss vss 0 0",
             "xbias vtail vbst1 vbst2 vcm vddd vss bias", *code_sources(code),
             "xdfe h0 h1 h2 h3 h4 h5 vtail vtap vddd vss dfe_dac"]
    for phase in range(PHASES):
        delay = FIRST_EDGE + phase * UI - RAMP / 2
        lines += [f"vck{phase} cks{phase} 0 pulse(0 {{vdd}} {delay:.6g} {RAMP:.6g} {RAMP:.6g} {PERIOD / 2 - RAMP:.6g} {PERIOD:.6g})",
                  f"rck{phase} cks{phase} cki{phase} {SOURCE_OHMS}",
                  f"xbuf{phase} cki{phase} cko{phase} vdd vss clk_buf",
                  f"cck{phase} cko{phase} vss {CLOCK_LOAD}"]
    for slicer in range(SLICERS):
        lines += offset.code_lines(slicer, 0)
        lines.append(f"xl{slicer} q{slicer} ql{slicer} vdd vss next_stage")
    lines += [f"xbank vddb vss outp outn cko0 cko1 cko2 cko3 vtap {' '.join(f'q{s}' for s in range(SLICERS))} {codes} slicer_bank",
              offset.NEXT_STAGE, *bus_source(values, stop), OPTIONS]
    save = [f"v(cko{phase})" for phase in range(PHASES)] + [f"v(q{slicer})" for slicer in range(SLICERS)]
    save += [f"v(xbank.{net}{slicer})" for net in ("tq", "tqb") for slicer in range(SLICERS)]
    save += [f"v(xbank.xs{slicer}.{node})" for node in ("setb", "rstb") for slicer in range(SLICERS)]
    save += ["v(vtap)", "i(vbank)", "i(vdac)"]
    lines += [f".tran {STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}", ".control", "run", f"write bank.raw {' '.join(save)}", ".endc"]
    return spice.deck(corner, "\n".join(lines), title, includes=["cells/slicer_bank.sp"]), stop


def simulate(corner, text, name, folder, stop, raw):
    return spice.run_steady(text, name, folder, stop=stop, raw=raw)[1]


class TripSearch:
    """Trial pairs for a set of trip points, each narrowed through SPACINGS as its pairs bracket it."""

    def __init__(self, centres):
        self.centre = dict(centres)
        self.level = {key: 0 for key in centres}
        self.found = {}

    def trials(self, keys):
        """(low, high) for trials shared by the keys: their mean centre, their widest spacing."""
        centre = float(np.mean([self.centre[key] for key in keys]))
        spacing = SPACINGS[min(self.level[key] for key in keys)]
        return centre - spacing, centre + spacing

    def update(self, key, trials, trip, bracketed):
        low, high = trials
        last = len(SPACINGS) - 1
        centre, spacing = (low + high) / 2, (high - low) / 2
        trusted = bracketed or abs(trip - centre) <= TRUSTED * spacing
        self.centre[key] = next_centre(centre, spacing, trip, bracketed)
        if bracketed and self.level[key] == last:
            self.found[key] = trip
        else:
            self.found.pop(key, None)
        if trusted:
            self.level[key] = min(self.level[key] + 1, last)

    def fine(self):
        return all(level == len(SPACINGS) - 1 for level in self.level.values())

    def done(self):
        return len(self.found) == len(self.level)


def pack(groups):
    """The groups reordered so that each starts, where it can, on the slot after the one before it ends."""
    remaining = list(range(len(groups)))
    order = []
    following = 0
    while remaining:
        fits = [index for index in remaining if groups[index][0][0] == following]
        index = fits[0] if fits else remaining[0]
        remaining.remove(index)
        order.append(index)
        following = (groups[index][-1][0] + 1) % PHASES
    return order


def loop_groups(centres):
    """Groups of a bank run and their tests, from a trip centre for each (previous, phase, level).

    For each hop and sign the phase two back is driven to the sign's side, so that the previous phase trips where it
    does at that level; the previous phase gets LOOP_INPUT past its trip and the phase LOOP_INPUT short of its own,
    on the side that only the tap makes right.
    """
    groups, tests = [], []
    for phase in range(PHASES):
        previous = (phase - 1) % PHASES
        before = (previous - 1) % PHASES
        for sign in (1, -1):
            previous_input = centres[before, previous, 3 * sign] + sign * LOOP_INPUT
            own_input = centres[previous, phase, 3 * sign] - sign * LOOP_INPUT
            groups.append([(before, DRIVE * sign), (previous, previous_input), (phase, own_input)])
            tests.append({"previous": previous, "phase": phase, "sign": sign,
                          "previous_input": previous_input, "own_input": own_input})
    return groups, tests


def bank_run(corner, folder, name, code, groups):
    """One bank run of groups of (phase, value) slots; returns the waveforms and the first slot of each group."""
    order = pack(groups)
    values, placed = place([groups[index] for index in order])
    starts = [0] * len(groups)
    for index, start in zip(order, placed):
        starts[index] = start
    text, stop = bank_deck(corner, values, code, f"dfe bank, {name}")
    return simulate(corner, text, name, folder, stop, "bank.raw"), starts


def bank_trips(corner, folder, code, guess):
    """Trip point in V of each slicer at level +3 and -3 on every hop. Each trip's two trials follow a slot of the
    previous phase driven hard to the level's side, so the tap is the full one; runs repeat, re-centred, for the
    trips that a pair has not yet bracketed."""
    keys = [((phase - 1) % PHASES, phase, level) for phase in range(PHASES) for level in (3, -3)]
    centres = {key: guess(key) for key in keys}
    trips = {}
    for number in range(MAX_PASSES):
        pending = [key for key in keys if (key, 0) not in trips]
        if not pending:
            return trips
        groups = []
        for previous, phase, level in pending:
            side = DRIVE * np.sign(level)
            centre = centres[previous, phase, level]
            groups += [[(previous, side), (phase, centre - TRIP_SPACING)], [(previous, side), (phase, centre + TRIP_SPACING)]]
        waves, starts = bank_run(corner, folder, f"trips{number + 1}", code, groups)
        time = waves["time"]
        for number_in_run, key in enumerate(pending):
            previous, phase, level = key
            centre = centres[key]
            slots = [starts[2 * number_in_run] + 1, starts[2 * number_in_run + 1] + 1]
            found = []
            for index in range(THRESHOLDS):
                prefix = f"xbank.xs{THRESHOLDS * phase + index}"
                differentials = [latch_differential(time, waves, prefix, slot_edge(slot)) for slot in slots]
                found.append(linear_trip((centre - TRIP_SPACING, centre + TRIP_SPACING), differentials))
            fitted = float(np.mean([trip for trip, _ in found]))
            if all(apart for _, apart in found):
                trips.update({(key, index): trip for index, (trip, _) in enumerate(found)})
            centres[key] = next_centre(centre, TRIP_SPACING, fitted, False)
    raise DfeError(f"the bank's trips are unbracketed after {MAX_PASSES} runs")


def loop_run(corner, folder, code, trips):
    """The loop groups, LOOP_INPUT from the trips found, in one bank run; the waveforms and the tests with the slot
    of their previous phase."""
    centres = {key: float(np.mean([trips[key, index] for index in range(THRESHOLDS)]))
               for key in {key for key, _ in trips}}
    groups, tests = loop_groups(centres)
    waves, starts = bank_run(corner, folder, "loop", code, groups)
    return waves, [dict(test, slot=start + 1) for test, start in zip(tests, starts)]


def measure_loop(waves, tests, trips, vdd):
    """Slack, loop delay, drive and decision errors of every loop test of the settled bank run."""
    time = waves["time"]
    found = []
    for test in tests:
        previous, phase, sign, slot = test["previous"], test["phase"], test["sign"], test["slot"]
        before = (previous - 1) % PHASES
        own_edge = crossing_after(time, waves[f"v(cko{previous})"], vdd / 2, slot_edge(slot) - UI / 2)
        deadline = crossing_after(time, waves[f"v(cko{phase})"], vdd / 2, slot_edge(slot + 1) - UI / 2)
        nets = [f"v(xbank.{'tq' if sign > 0 else 'tqb'}{THRESHOLDS * previous + index})" for index in range(THRESHOLDS)]
        taps = [crossing_after(time, waves[net], TAP_CROSSING * vdd, own_edge) for net in nets]
        read = slot_edge(slot) + READ_AFTER
        for index in range(THRESHOLDS):
            decided = np.interp(read, time, waves[f"v(q{THRESHOLDS * previous + index})"]) > vdd / 2
            if decided != (sign > 0):
                raise DfeError(f"loop test {previous}->{phase}, sign {sign:+d}: slicer {THRESHOLDS * previous + index} "
                               "did not decide as driven")
        drive = [abs(test["previous_input"] - trips[(before, previous, 3 * sign), index]) for index in range(THRESHOLDS)]
        read = slot_edge(slot + 1) + READ_AFTER
        errors = sum(bool(np.interp(read, time, waves[f"v(q{THRESHOLDS * phase + index})"]) > vdd / 2) != (sign < 0)
                     for index in range(THRESHOLDS))
        found.append({"hop": (previous, phase), "sign": sign, "slack": loop_slack(deadline, taps),
                      "delay": max(taps) - own_edge, "errors": errors, "drive": max(drive)})
    return found


# the DAC and the weight curve

def vtap_sweep(corner, folder):
    """vtap and the DAC's supply current at every code, from operating points of dfe_dac on the bias."""
    lines = ["vdd vdd 0 {vdd}", "vdac vddd 0 {vdd}", "vss vss 0 0", "xbias vtail vbst1 vbst2 vcm vddd vss bias",
             *code_sources(0), "xdfe h0 h1 h2 h3 h4 h5 vtail vtap vddd vss dfe_dac", OPTIONS, ".control"]
    for code in range(FULL + 1):
        lines += [f"alter vh{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
        lines += ["op", f"let vtap{code} = v(vtap)", f"let idac{code} = -i(vdac)", f"print vtap{code} idac{code}"]
    lines.append(".endc")
    log, _ = spice.run(spice.deck(corner, "\n".join(lines), "dfe_dac code sweep"), "sweep", folder)
    found = spice.values(log)
    missing = [code for code in range(FULL + 1) if f"vtap{code}" not in found or f"idac{code}" not in found]
    if missing:
        raise DfeError(f"the code sweep printed nothing for code {missing[0]}")
    return (np.array([found[f"vtap{code}"] for code in range(FULL + 1)]),
            np.array([found[f"idac{code}"] for code in range(FULL + 1)]))


CURVE_EDGE = 32.5e-12


def curve_deck(corner, slicers, title):
    """A slicer for each (vtap, low, high): its tap inputs at a = +3, its input at low on the first clock edge
    and at high on the second."""
    stop = CURVE_EDGE + PERIOD + WINDOW + 5e-12
    phase = f"pulse(0 {{vdd}} {CURVE_EDGE - RAMP / 2:.6g} {RAMP:.6g} {RAMP:.6g} {PERIOD / 2 - RAMP:.6g} {PERIOD:.6g})"
    change = CURVE_EDGE + PERIOD / 2
    taps = " ".join("vdd" if bit else "vss" for bit in thermometer(3)) + " " + \
        " ".join("vss" if bit else "vdd" for bit in thermometer(3))
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", f"vphase phase 0 {phase}", f"vth thd 0 {COMMON_MODE:.6g}",
             offset.NEXT_STAGE, OPTIONS]
    for label, (vtap, low, high) in enumerate(slicers):
        plus = f"0 {COMMON_MODE + low / 2:.9g} {change:.6g} {COMMON_MODE + low / 2:.9g} {change + BUS_EDGE:.6g} {COMMON_MODE + high / 2:.9g}"
        minus = f"0 {COMMON_MODE - low / 2:.9g} {change:.6g} {COMMON_MODE - low / 2:.9g} {change + BUS_EDGE:.6g} {COMMON_MODE - high / 2:.9g}"
        lines += [f"vip{label} inp{label} 0 pwl({plus})", f"vin{label} inn{label} 0 pwl({minus})",
                  f"vtap{label} vtap{label} 0 {vtap:.9g}",
                  f"rthp{label} thd thp{label} 10k", f"rthn{label} thd thn{label} 10k",
                  f"rck{label} phase ck{label} {SOURCE_OHMS}",
                  f"xs{label} inp{label} inn{label} thp{label} thn{label} ck{label} q{label} qb{label} {taps} vtap{label} "
                  f"tq{label} tqb{label} vdd vss slicer",
                  f"ctq{label} tq{label} vss {{3f*wire*cfac}}", f"ctqb{label} tqb{label} vss {{3f*wire*cfac}}",
                  f"xl{label} q{label} ql{label} vdd vss next_stage"]
    save = [f"v(xs{label}.{node})" for label in range(len(slicers)) for node in ("setb", "rstb")]
    lines += [f".tran 2p {stop:.6g}", ".control", "run", f"write curve.raw {' '.join(save)}", ".endc"]
    return spice.deck(corner, "\n".join(lines), title), stop


def weight_curve(corner, folder, vtap, codes=CURVE_CODES):
    """Signed weight in V a unit at each code, from the trip at a = +3 of a slicer of its own: the nominal slicer
    is symmetric, so its trip at -3 is the negative of that at +3."""
    full = vtap[FULL] if vtap[FULL] > 0 else 1.0
    search = TripSearch({code: 3 * CURVE_GUESS * max(vtap[code] - CURVE_KNEE, 0) / (full - CURVE_KNEE) for code in codes})
    for number in range(MAX_PASSES):
        trials = [search.trials([code]) for code in codes]
        text, stop = curve_deck(corner, [(vtap[code], *trial) for code, trial in zip(codes, trials)],
                                f"dfe weight curve, pass {number + 1}")
        waves = simulate(corner, text, f"curve{number + 1}", folder, stop, "curve.raw")
        for label, (code, trial) in enumerate(zip(codes, trials)):
            differentials = [latch_differential(waves["time"], waves, f"xs{label}", CURVE_EDGE + cycle * PERIOD)
                             for cycle in (0, 1)]
            search.update(code, trial, *linear_trip(trial, differentials))
        if search.done():
            return np.array([search.found[code] for code in codes]) / 3
    raise DfeError(f"the weight curve is unbracketed after {MAX_PASSES} passes")


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder

    vtap, current = vtap_sweep(corner, folder / "sweep")
    curve = weight_curve(corner, folder / "curve", vtap)
    estimate = curve[list(CURVE_CODES).index(FULL)]

    trips = bank_trips(corner, folder / "bank", FULL, lambda key: key[2] * estimate)
    waves, tests = loop_run(corner, folder / "bank", FULL, trips)
    hop_weight = {(phase, index): weight(trips[((phase - 1) % PHASES, phase, 3), index],
                                         trips[((phase - 1) % PHASES, phase, -3), index])
                  for phase in range(PHASES) for index in range(THRESHOLDS)}
    loop = measure_loop(waves, tests, trips, corner.vdd)

    # the curve's shape from the slicers on their own, its scale from the bank's largest weight at full code
    scale = max(hop_weight.values()) / estimate
    weights, steps = code_steps(vtap[list(CURVE_CODES)], curve * scale, vtap)

    time = waves["time"]
    start = slot_edge(PHASES)
    worst = min(loop, key=lambda test: test["slack"])
    figures = {
        "loop_slack_ps": worst["slack"] * 1e12,
        "loop_errors": sum(test["errors"] for test in loop),
        "tap_step_mv": np.abs(steps).max() * 1e3,
        "tap_range_mv": min(hop_weight.values()) * 1e3,
        "tap_range_max_mv": max(hop_weight.values()) * 1e3,
        "loop_delay_max_ps": max(test["delay"] for test in loop) * 1e12,
        "loop_input_mv": max(test["drive"] for test in loop) * 1e3,
        "curve_full_mv": estimate * 1e3,
        "code0_weight_mv": abs(curve[0]) * 1e3,
        "largest_step_code": int(np.argmax(np.abs(steps))) + 1,
        "vtap_full_mv": vtap[FULL] * 1e3,
        "dac_power_uw": (current[FULL] - current[0]) * corner.vdd * 1e6,
        "bank_power_uw": average_power(time, waves["i(vbank)"], corner.vdd, start) * 1e6,
    }
    for phase in range(PHASES):
        previous = (phase - 1) % PHASES
        figures[f"hop{previous}{phase}_weight_mv"] = min(hop_weight[phase, index] for index in range(THRESHOLDS)) * 1e3
        figures[f"hop{previous}{phase}_slack_ps"] = min(test["slack"] for test in loop if test["hop"] == (previous, phase)) * 1e12
    figures["worst_hop"] = 10 * worst["hop"][0] + worst["hop"][1]
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, DfeError, offset.OffsetError) as failure:
        print(f"dfe bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
