import sys

import numpy as np

from benches import frontend
from model import spice

PHASES = 4
SLICERS_PER_PHASE = 3
PERIOD = 250e-12
RAMP = 25e-12
SOURCE_OHMS = 50
CLOCK_START = 100e-12
RELEASES = 8
RELEASE_START = 0.8e-9
RUN_AFTER_RELEASE = 2.5e-9
CLOSE_SPACING = 55e-12
# The sweep's 1.25 ps offsets need a 2 ps step. The releases judge margins of tens of ps at a 4 ps step, which
# moved no edge by more than about a picosecond.
STEP = 2e-12
RELEASE_STEP = 4e-12

# slicer inputs: threshold index j has its own amplitude, j = 2 alternating, for the clock-to-Q spread
INPUT_COMMON = 0.45
INPUT_AMPLITUDES = ((0.017,), (0.300,), (0.017, 0.300))
INPUT_CHANGE = 140e-12
THRESHOLD_OHMS = 1000

# demux requirement sweep, data edge before the clock edge
SWEEP_OFFSETS = np.arange(-15e-12, 40.01e-12, 1.25e-12)


def prbs7(length, seed=0x7F):
    state = seed
    bits = []
    for _ in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


STREAM = prbs7(127)

# supply and temperature of the kit's standard-cell libraries at each process, for the flow's clock derates
LIBRARY_CONDITIONS = {"tt": (0.70, 25), "ss": (0.63, 100), "ff": (0.77, 0)}
FO4_PERIOD = 400e-12


def symbol_stream(index):
    """Decisions of the slicers with threshold index j, in symbol order."""
    return np.roll(STREAM, -42 * index)


# measurements

def _check_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("a waveform needs equal time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("waveform time runs backwards")
    return time, wave


def crossings(time, wave, level, direction="both"):
    """Times at which the wave crosses level, by linear interpolation."""
    time, wave = _check_wave(time, wave)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"unknown direction {direction}")
    above = wave >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    index = {"rise": rising, "fall": falling, "both": np.union1d(rising, falling)}[direction]
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def edges(time, wave, level):
    """All crossings of level as (time, +1 rising or -1 falling), in time order."""
    rise = crossings(time, wave, level, "rise")
    fall = crossings(time, wave, level, "fall")
    times = np.concatenate([rise, fall])
    signs = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(times)
    return times[order], signs[order]


def edge_durations(time, wave, vdd):
    """20-80 % times of every full rising and falling edge."""
    low, high = 0.2 * vdd, 0.8 * vdd
    durations = []
    for start_level, end_level, direction in ((low, high, "rise"), (high, low, "fall")):
        starts = crossings(time, wave, start_level, direction)
        for end in crossings(time, wave, end_level, direction):
            earlier = starts[starts < end]
            if earlier.size:
                durations.append(end - earlier[-1])
    if not durations:
        raise ValueError("no full edge in the waveform")
    return np.array(durations)


def phase_skew(rises, period=PERIOD):
    """Largest spread, over the cycles that every phase has, of rising edges less their nominal phase."""
    if len(rises) < 2 or any(len(times) == 0 for times in rises):
        raise ValueError("phase skew needs rising edges on two phases or more")
    count = len(rises)
    reference = rises[0][0]
    cycles = []
    for phase, times in enumerate(rises):
        shifted = np.asarray(times, dtype=float) - phase * period / count - reference
        cycle = np.round(shifted / period)
        if np.any(np.abs(shifted - cycle * period) > period / (2 * count)):
            raise ValueError(f"phase {phase} has an edge more than an eighth of a period off its place")
        cycles.append(dict(zip(cycle.astype(int), shifted - cycle * period)))
    common = set.intersection(*(set(found) for found in cycles))
    if not common:
        raise ValueError("no cycle has an edge on every phase")
    return max(max(found[n] for found in cycles) - min(found[n] for found in cycles) for n in common)


def starts_in_order(first_edges, period=PERIOD):
    """True when the dividers start one after another, each within half a period of the one before."""
    steps = np.diff(np.asarray(first_edges, dtype=float))
    if steps.size == 0:
        raise ValueError("divider order needs two dividers or more")
    return bool(np.all(steps > 0) and np.all(steps < period / 2))


def sample_bits(time, wave, when, vdd):
    """Logic levels at the given times; None where the wave is inside the middle half of the swing."""
    time, wave = _check_wave(time, wave)
    values = np.interp(when, time, wave)
    return [None if abs(value - vdd / 2) < vdd / 4 else int(value > vdd / 2) for value in values]


def stream_offset(words, stream):
    """Offset of the stream at which the concatenated words read in order, or None."""
    received = [bit for word in words for bit in word]
    if len(received) < 2 * len(words[0]) or len(received) > len(stream):
        raise ValueError("symbol order needs two words or more, and no more symbols than the stream holds")
    if any(bit is None for bit in received):
        return None
    received = np.array(received)
    doubled = np.concatenate([stream, stream])
    for offset in range(len(stream)):
        if np.array_equal(doubled[offset:offset + received.size], received):
            return offset
    return None


def separations(clock_edges, data_times, data_rising, span):
    """For each clock edge, the time since the last data edge and until the next, within span (nan where there
    is none), and whether each of those data edges rises."""
    data_times = np.asarray(data_times, dtype=float)
    data_rising = np.asarray(data_rising, dtype=bool)
    if data_times.shape != data_rising.shape:
        raise ValueError("each data edge needs its direction")
    order = np.argsort(data_times)
    data_times, data_rising = data_times[order], data_rising[order]
    setup, setup_rising, hold, hold_rising = [], [], [], []
    for clock in clock_edges:
        before = np.flatnonzero((data_times <= clock) & (data_times > clock - span))
        after = np.flatnonzero((data_times > clock) & (data_times < clock + span))
        setup.append(clock - data_times[before[-1]] if before.size else np.nan)
        setup_rising.append(bool(data_rising[before[-1]]) if before.size else False)
        hold.append(data_times[after[0]] - clock if after.size else np.nan)
        hold_rising.append(bool(data_rising[after[0]]) if after.size else False)
    return np.array(setup), np.array(setup_rising), np.array(hold), np.array(hold_rising)


def capture_requirement(offsets, results):
    """Setup and hold requirement of a latch from tests that move the data one edge at an offset before the clock edge.

    A result is "new", "old" or None (not settled). setup is the least offset above which every test took the
    new value, hold the least delay after the clock edge beyond which every test kept the old one."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or offsets.size != len(results) or any(result not in ("new", "old", None) for result in results):
        raise ValueError("requirement needs one result, new, old or None, for each offset")
    order = np.argsort(offsets)
    offsets = offsets[order]
    results = [results[index] for index in order]
    not_new = [index for index, result in enumerate(results) if result != "new"]
    not_old = [index for index, result in enumerate(results) if result != "old"]
    if not not_new or not not_old or not_new[-1] + 1 >= offsets.size or not_old[0] == 0:
        raise ValueError("the offsets do not reach both sides of the capture boundary")
    return offsets[not_new[-1] + 1], -offsets[not_old[0] - 1]


def window_sides(clock_edges, data_edges, span):
    """Smallest distance of a clock edge from the last data edge before it and from the first after it, each
    looked for within span of the clock edge."""
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if len(clock_edges) == 0 or data_edges.size == 0:
        raise ValueError("window margin needs clock edges and data edges")
    before, after = [], []
    for clock in clock_edges:
        earlier = data_edges[(data_edges < clock) & (data_edges > clock - span)]
        later = data_edges[(data_edges > clock) & (data_edges < clock + span)]
        if earlier.size:
            before.append(clock - earlier[-1])
        if later.size:
            after.append(later[0] - clock)
    if not before or not after:
        raise ValueError("no data edge lies on one side of the clock edges")
    return min(before), min(after)


def average_power(time, current, vdd, start, stop):
    """Power drawn from a supply source between start and stop."""
    time, current = _check_wave(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    drawn = np.interp(span, time, -current) * vdd
    return np.trapezoid(drawn, span) / (stop - start)


# decks

def _fets(name, output, gate, fins, vdd="vdd", vss="vss"):
    area, perimeter = f"{{{fins}*729e-18}}", f"{{{fins}*54e-9}}"
    junctions = f"asej={area} adej={area} psej={perimeter} pdej={perimeter}"
    return (f"Nn{name} {output} {gate} {vss} {vss} nmos_lvt l=20n nfin={fins} {junctions}\n"
            f"Np{name} {output} {gate} {vdd} {vdd} pmos_lvt l=20n nfin={fins} {junctions}\n")


BENCH_CELLS = (
    "* data driver for the demux requirement sweep, as the slicer's latch output\n"
    ".subckt bench_driver in out vdd vss\n" + _fets("1", "mid", "in", 1) + _fets("2", "out", "mid", 2) +
    "Cw1 mid vss {0.15f*wire*cfac}\n.ends bench_driver\n"
    "* an input of the logic, as a standard cell's\n"
    ".subckt logic_input in vdd vss\n" + _fets("1", "out", "in", 3) +
    "Cw1 out vss {0.15f*wire*cfac}\n.ends logic_input\n")


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.7e} {value}" for time, value in points) + ")"


def data_pwl(transitions, start_value):
    """PWL points of a 0/vdd source that ramps to each (time, value) over RAMP, starting there."""
    points = [(0.0, "{vdd}" if start_value else 0)]
    last = 0.0
    for time, value in sorted(transitions):
        if time < last + RAMP:
            raise ValueError("data transitions overlap")
        level = "{vdd}" if value else 0
        previous = points[-1][1]
        if level != previous:
            points += [(time, previous), (time + RAMP, level)]
        last = time + RAMP
    return _pwl(points)


def clock_source(phase, spacing=PERIOD / PHASES):
    delay = CLOCK_START + phase * spacing
    return f"pulse(0 {{vdd}} {delay:.4e} {RAMP:.4e} {RAMP:.4e} {PERIOD / 2 - RAMP:.4e} {PERIOD:.4e})"


def source_edge(phase, cycle, spacing=PERIOD / PHASES):
    """Midpoint of the source's rising ramp of the given phase and cycle."""
    return CLOCK_START + phase * spacing + cycle * PERIOD + RAMP / 2


def slicer_inputs(phase, index, cycles, spacing=PERIOD / PHASES):
    """PWL of inp and inn that give slicer (phase, index) its decisions, changing while the slicer precharges."""
    stream = symbol_stream(index)
    amplitudes = INPUT_AMPLITUDES[index]
    levels = []
    for cycle in range(cycles):
        sign = 1 if stream[(PHASES * cycle + phase) % stream.size] else -1
        levels.append(sign * amplitudes[cycle % len(amplitudes)] / 2)
    sides = []
    for polarity in (1, -1):
        points = [(0.0, f"{INPUT_COMMON + polarity * levels[0]:.4f}")]
        for cycle in range(1, cycles):
            if levels[cycle] != levels[cycle - 1]:
                start = source_edge(phase, cycle - 1, spacing) + INPUT_CHANGE
                points += [(start, points[-1][1]), (start + RAMP, f"{INPUT_COMMON + polarity * levels[cycle]:.4f}")]
        sides.append(_pwl(points))
    return sides


def clocking_deck(corner, phases, release, stop, title, drivers=None, spacing=PERIOD / PHASES, step=STEP):
    """phases of clk_buf, three slicers, clk_div and three demux bits, with rst_sync, the phases spacing apart.

    The slicers take the decisions of symbol_stream. With drivers (one PWL a bit of phase 0), the demux bits
    take their data from bench drivers instead, and the slicers, on static inputs, only load the clock."""
    lines = [BENCH_CELLS]
    supplies = ["sync", "source", "slicer"] + [f"{block}{phase}" for phase in range(phases) for block in ("buf", "div", "dmx")]
    lines += [f"v{name} n{name} 0 {{vdd}}" for name in supplies]
    lines.append(f"vrst rstin 0 {_pwl([(0, '{vdd}'), (release, '{vdd}'), (release + RAMP, 0)])}")
    lines.append(f"rrst rstin rst {SOURCE_OHMS}")
    lines.append(f"vthr thr 0 {INPUT_COMMON}")
    clocks = " ".join(f"ck{phase}" if phase < phases else "0" for phase in range(PHASES))
    resets = " ".join(f"rst{phase}" for phase in range(PHASES))
    lines.append(f"xsync rst {clocks} {resets} nsync 0 rst_sync")
    cycles = int(np.ceil(stop / PERIOD)) + 1
    for phase in range(phases):
        lines += [f"vck{phase} ckin{phase} 0 {clock_source(phase, spacing)}",
                  f"rck{phase} ckin{phase} cki{phase} {SOURCE_OHMS}",
                  f"xbuf{phase} cki{phase} ck{phase} nbuf{phase} 0 clk_buf",
                  f"cph{phase} ck{phase} 0 {{3f*wire*cfac}}",
                  f"xdiv{phase} ck{phase} rst{phase} ck2g{phase} ck2gb{phase} ck1g{phase} ndiv{phase} 0 clk_div"]
        for index in range(SLICERS_PER_PHASE):
            slicer = SLICERS_PER_PHASE * phase + index
            if drivers is None:
                positive, negative = slicer_inputs(phase, index, cycles, spacing)
                decision = f"d{slicer}"
            else:
                positive = f"{INPUT_COMMON + INPUT_AMPLITUDES[0][0] / 2:.4f}"
                negative = f"{INPUT_COMMON - INPUT_AMPLITUDES[0][0] / 2:.4f}"
                decision = f"q{slicer}"
                lines += [f"vd{slicer} din{slicer} 0 {drivers[slicer]}",
                          f"rd{slicer} din{slicer} dpin{slicer} {SOURCE_OHMS}",
                          f"xdrv{slicer} dpin{slicer} d{slicer} nsource 0 bench_driver"]
            lines += [f"vip{slicer} ipin{slicer} 0 {positive}", f"rip{slicer} ipin{slicer} inp{slicer} {SOURCE_OHMS}",
                      f"vin{slicer} inpin{slicer} 0 {negative}", f"rin{slicer} inpin{slicer} inn{slicer} {SOURCE_OHMS}",
                      f"rthp{slicer} thr thp{slicer} {THRESHOLD_OHMS}", f"rthn{slicer} thr thn{slicer} {THRESHOLD_OHMS}",
                      f"xslc{slicer} inp{slicer} inn{slicer} thp{slicer} thn{slicer} ck{phase} {decision} qb{slicer} {frontend.tap_ports(slicer)} nslicer 0 slicer",
                      f"xdmx{slicer} d{slicer} ck2g{phase} ck2gb{phase} d2g{slicer} d2g{slicer + 12} ndmx{phase} 0 demux_bit"]
            for bit in (slicer, slicer + 12):
                lines += [f"cd2g{bit} d2g{bit} 0 {{2f*wire*cfac}}", f"xlog{bit} d2g{bit} nsource 0 logic_input"]
    if phases > 2:
        lines += ["cck1g ck1g2 0 {3f*wire*cfac}", "xlogck ck1g2 nsource 0 logic_input"]
    vectors = ["v(nsource)", "v(rst)"]
    for phase in range(phases):
        vectors += [f"v(cki{phase})", f"v(ck{phase})", f"v(rst{phase})", f"v(ck2g{phase})", f"v(ck1g{phase})"]
        vectors += [f"i(v{block}{phase})" for block in ("buf", "div", "dmx")]
        for index in range(SLICERS_PER_PHASE):
            slicer = SLICERS_PER_PHASE * phase + index
            vectors += [f"v(d{slicer})", f"v(d2g{slicer})", f"v(d2g{slicer + 12})"]
    vectors.append("i(vsync)")
    # several sources share PWL corners, and breakpoints a rounding error apart stalled the step at ss
    lines += [".options minbreak=1e-15 klu", f".tran {step:.1e} {stop:.9e}", ".control", "run",
              f"write {title}.raw {' '.join(vectors)}", ".endc"]
    return spice.deck(corner, "\n".join(lines), title)


def simulate(corner, text, title, stop):
    return spice.run(text, title, corner.folder, stop=stop, raw=f"{title}.raw")[1]


def sweep_schedule(rise_edge, fall_edge, start, driver_delay, bits=SLICERS_PER_PHASE):
    """Data transitions for the demux requirement sweep, and the tests that they make.

    Every test moves one bit's data once, by its offset ahead of one ck2g edge. A bit whose data is not at
    the test's starting level moves there half a bit period earlier."""
    tests = [(kind, rising, offset) for kind in ("rise", "fall") for rising in (True, False) for offset in SWEEP_OFFSETS]
    queues = {(bit, kind): [] for bit in range(bits) for kind in ("rise", "fall")}
    for number, test in enumerate(tests):
        queues[(number % bits, test[0])].append(test)
    first = {kind: edge + np.ceil((start - edge) / (2 * PERIOD)) * 2 * PERIOD
             for kind, edge in (("rise", rise_edge), ("fall", fall_edge))}
    count = max(len(queue) for queue in queues.values())
    clocks = sorted((first[kind] + 2 * PERIOD * number, kind) for kind in first for number in range(count))

    transitions = {bit: [] for bit in range(bits)}
    schedule = []
    for bit in range(bits):
        value = 0
        for clock, kind in clocks:
            if not queues[(bit, kind)]:
                continue
            _, rising, offset = queues[(bit, kind)].pop(0)
            if value != (0 if rising else 1):
                value = 1 - value
                transitions[bit].append((clock - PERIOD / 2 - driver_delay[value] - RAMP / 2, value))
            value = 1 - value
            transitions[bit].append((clock - offset - driver_delay[value] - RAMP / 2, value))
            schedule.append({"bit": bit, "kind": kind, "rising": rising, "clock": clock, "data": clock - offset})
    return transitions, schedule


def _at(waves, name):
    if name not in waves:
        raise spice.SimulationError(f"vector {name} is missing from the run")
    return waves[name]


def measure_phase(waves):
    """The last ck2g edges of the one-phase run."""
    time = waves["time"]
    vdd = float(np.median(_at(waves, "v(nsource)")))
    ck2g_rise = crossings(time, _at(waves, "v(ck2g0)"), vdd / 2, "rise")
    ck2g_fall = crossings(time, _at(waves, "v(ck2g0)"), vdd / 2, "fall")
    if ck2g_rise.size < 2 or ck2g_fall.size < 2:
        raise spice.SimulationError("the divider did not run in the one-phase run")
    return {"vdd": vdd, "ck2g_rise": ck2g_rise[-1], "ck2g_fall": ck2g_fall[-1]}


def measure_driver(waves, starts):
    """Delay of the bench driver from the middle of its source ramp, for a rising and a falling output."""
    time = waves["time"]
    vdd = float(np.median(_at(waves, "v(nsource)")))
    delays = {}
    for value, direction in ((1, "rise"), (0, "fall")):
        found = crossings(time, _at(waves, "v(d0)"), vdd / 2, direction)
        ramp = starts[value] + RAMP / 2
        later = found[found > ramp]
        if later.size == 0:
            raise spice.SimulationError("the bench driver did not switch")
        delays[value] = later[0] - ramp
    return delays


def measure_requirements(waves, schedule):
    """Setup and hold requirement of the demux bit for each ck2g edge and data direction."""
    time = waves["time"]
    vdd = float(np.median(_at(waves, "v(nsource)")))
    clock_times, clock_signs = edges(time, _at(waves, "v(ck2g0)"), vdd / 2)
    found = {}
    for test in schedule:
        sign = 1 if test["kind"] == "rise" else -1
        near = np.flatnonzero((clock_signs == sign) & (np.abs(clock_times - test["clock"]) < 40e-12))
        data_times, data_signs = edges(time, _at(waves, f"v(d{test['bit']})"), vdd / 2)
        moved = np.flatnonzero((data_signs == (1 if test["rising"] else -1)) & (np.abs(data_times - test["data"]) < 30e-12))
        if near.size != 1 or moved.size != 1:
            raise spice.SimulationError(f"sweep test at {test['clock'] * 1e12:.1f} ps has no clear clock or data edge")
        clock = clock_times[near[0]]
        if test["kind"] == "rise":
            output, when = f"v(d2g{test['bit'] + 12})", clock + PERIOD
        else:
            output, when = f"v(d2g{test['bit']})", clock + 2 * PERIOD
        value = sample_bits(time, _at(waves, output), [when], vdd)[0]
        result = None if value is None else ("new" if value == int(test["rising"]) else "old")
        offsets, results = found.setdefault((test["kind"], test["rising"]), ([], []))
        offsets.append(clock - data_times[moved[0]])
        results.append(result)
    return {key: capture_requirement(offsets, results) for key, (offsets, results) in found.items()}


def release_order(waves):
    """Whether the dividers left reset in order and the words read in symbol order, with the times that
    the other measurements use."""
    time = waves["time"]
    vdd = float(np.median(_at(waves, "v(nsource)")))
    stop = time[-1]
    rst_fall = crossings(time, _at(waves, "v(rst)"), vdd / 2, "fall")
    if rst_fall.size != 1:
        raise spice.SimulationError("rst did not fall once")

    first = []
    for phase in range(PHASES):
        rises = crossings(time, _at(waves, f"v(ck2g{phase})"), vdd / 2, "rise")
        rises = rises[rises > rst_fall[0]]
        if rises.size == 0:
            raise spice.SimulationError(f"divider {phase} never left reset")
        first.append(rises[0])
    ordered = starts_in_order(first)

    running = first[-1] + 2 * PERIOD
    ck1g = edges(time, _at(waves, "v(ck1g2)"), vdd / 2)[0]
    ck1g = ck1g[(ck1g > running) & (ck1g < stop - 10e-12)]
    if ck1g.size < 2:
        raise spice.SimulationError("the run ends before two ck1g edges of steady running")
    offsets = set()
    for index in range(SLICERS_PER_PHASE):
        slicers = [SLICERS_PER_PHASE * phase + index for phase in range(PHASES)]
        early = [sample_bits(time, _at(waves, f"v(d2g{slicer})"), ck1g, vdd) for slicer in slicers]
        late = [sample_bits(time, _at(waves, f"v(d2g{slicer + 12})"), ck1g, vdd) for slicer in slicers]
        words = [[bits[word] for bits in early] + [bits[word] for bits in late] for word in range(ck1g.size)]
        offsets.add(stream_offset(words, symbol_stream(index)))
    in_order = ordered and len(offsets) == 1 and None not in offsets
    return {"in_order": in_order, "rst_fall": rst_fall[0], "first": first, "running": running, "ck1g": ck1g,
            "vdd": vdd}


def measure_release(waves, requirement):
    """Order, timing and power figures of one release of rst."""
    time = waves["time"]
    stop = time[-1]
    order = release_order(waves)
    vdd, first, running, ck1g = order["vdd"], order["first"], order["running"], order["ck1g"]
    in_order = order["in_order"]

    steady = (running, stop - PERIOD)
    rises, falls, durations, delays = [], [], [], []
    for phase in range(PHASES):
        clock = _at(waves, f"v(ck{phase})")
        rise = crossings(time, clock, vdd / 2, "rise")
        rises.append(rise[(rise > CLOCK_START) & (rise < stop - PERIOD)])
        fall = crossings(time, clock, vdd / 2, "fall")
        falls.append(fall[(fall > CLOCK_START + PERIOD / 2) & (fall < stop - PERIOD)])
        durations.append(edge_durations(time, clock, vdd).max())
        sources = crossings(time, _at(waves, f"v(cki{phase})"), vdd / 2, "rise")
        delays += [edge - sources[sources < edge][-1] for edge in rises[-1]]
    skew = max(phase_skew(rises), phase_skew([fall - PERIOD / 2 for fall in falls]))

    divider_delay = []
    for phase in range(PHASES):
        toggles = edges(time, _at(waves, f"v(ck2g{phase})"), vdd / 2)[0]
        launches = crossings(time, _at(waves, f"v(ck{phase})"), vdd / 2, "fall")
        divider_delay += [edge - launches[launches < edge][-1] for edge in toggles[toggles > running]]

    setup, hold, demux_delay, slicer_delay = [], [], [], []
    window_edges = []
    for slicer in range(PHASES * SLICERS_PER_PHASE):
        phase = slicer // SLICERS_PER_PHASE
        clock_times, clock_signs = edges(time, _at(waves, f"v(ck2g{phase})"), vdd / 2)
        keep = (clock_times > steady[0]) & (clock_times < steady[1])
        data_times, data_signs = edges(time, _at(waves, f"v(d{slicer})"), vdd / 2)
        samples = crossings(time, _at(waves, f"v(ck{phase})"), vdd / 2, "rise")
        slicer_delay += [edge - samples[samples < edge][-1] for edge in data_times if edge > samples[0]]
        for kind, sign in (("rise", 1), ("fall", -1)):
            chosen = clock_times[keep & (clock_signs == sign)]
            before, before_rising, after, after_rising = separations(chosen, data_times, data_signs > 0, PERIOD)
            for value, rising in zip(before, before_rising):
                if np.isfinite(value):
                    setup.append(value - requirement[(kind, bool(rising))][0])
            for value, rising in zip(after, after_rising):
                if np.isfinite(value):
                    hold.append(value - requirement[(kind, bool(rising))][1])
        for bit in (slicer, slicer + 12):
            output = edges(time, _at(waves, f"v(d2g{bit})"), vdd / 2)[0]
            window_edges.append(output[output > running])
            launch = clock_times[(clock_signs > 0) & (clock_times > running)]
            demux_delay += [edge - launch[launch < edge][-1] for edge in output[output > launch[0]]]
    if not setup or not hold:
        raise spice.SimulationError("no data edge came near a ck2g edge")

    power = {}
    for block in ("buf", "div", "dmx"):
        power[block] = [average_power(time, _at(waves, f"i(v{block}{phase})"), vdd, stop - 1e-9, stop)
                        for phase in range(PHASES)]
    power["sync"] = average_power(time, _at(waves, "i(vsync)"), vdd, stop - 1e-9, stop)

    chain, reset_delay, reset_setup = [], [], []
    for phase in range(PHASES):
        # the synchroniser's flops power up in any state, so only what follows the release of rst counts
        reset = _at(waves, f"v(rst{phase})")
        if np.interp(order["rst_fall"], time, reset) < vdd / 2:
            raise spice.SimulationError(f"rst{phase} was not asserted when rst was released")
        released = crossings(time, reset, vdd / 2, "fall")
        released = released[released > order["rst_fall"]]
        captures = crossings(time, _at(waves, f"v(ck{phase})"), vdd / 2, "rise")
        takes = crossings(time, _at(waves, f"v(ck{phase})"), vdd / 2, "fall")
        if released.size != 1:
            raise spice.SimulationError(f"rst{phase} did not fall once after the release")
        reset_delay.append(released[0] - captures[captures < released[0]][-1])
        reset_setup.append(takes[takes > released[0]][0] - released[0])
        if phase + 1 < PHASES:
            following = crossings(time, _at(waves, f"v(ck{phase + 1})"), vdd / 2, "rise")
            chain.append(following[following > released[0]][0] - released[0])

    return {"order_error": not in_order, "skew": skew, "edge": max(durations), "clock_delay": float(np.median(delays)),
            "setup": min(setup), "hold": min(hold), "ck1g_sides": window_sides(ck1g, np.concatenate(window_edges), 2 * PERIOD),
            "power": power, "latency": first[0] - order["rst_fall"], "chain": min(chain), "reset_setup": min(reset_setup),
            "pushout": max(reset_delay[1:]) - reset_delay[0], "divider_delay": max(divider_delay),
            "demux_delay": max(demux_delay), "slicer_delay": (min(slicer_delay), max(slicer_delay))}


def fo4_deck(corner, vdd, temp, title):
    """An inverter of the library's INVx1 size driving four like it, behind one such driver."""
    area, perimeter = "{3*729e-18}", "{3*54e-9}"
    junctions = f"asej={area} adej={area} psej={perimeter} pdej={perimeter}"
    lines = [".subckt fo4_inverter a y vdd",
             f"Nn y a 0 0 nmos_rvt l=20n nfin=3 {junctions}",
             f"Np y a vdd vdd pmos_rvt l=20n nfin=3 {junctions}",
             ".ends fo4_inverter",
             f"vsup vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 50p 10p 10p {FO4_PERIOD / 2 - 10e-12:.4g} {FO4_PERIOD:.4g})",
             "xdrive in a vdd fo4_inverter",
             "xgate a b vdd fo4_inverter"]
    lines += [f"xload{index} b c{index} vdd fo4_inverter" for index in range(4)]
    lines += [f"xnext{index} c0 d{index} vdd fo4_inverter" for index in range(4)]
    # the library's temperature overrides the corner's, and its supply is the source above
    lines += [f".tran 0.1p {2 * FO4_PERIOD + 50e-12:.4g}", ".control", f"option temp={temp}", "run",
              f"write {title}.raw v(a) v(b)", ".endc"]
    return spice.deck(corner, "\n".join(lines), title)


def fo4_delay(time, driving, driven, vdd):
    """Mean of the rising and falling delays of the last full period, at half the supply."""
    delays = []
    for into, out in (("rise", "fall"), ("fall", "rise")):
        starts = crossings(time, driving, vdd / 2, into)
        ends = crossings(time, driven, vdd / 2, out)
        if starts.size < 2:
            raise ValueError(f"the driving inverter makes fewer than two {into} edges")
        later = ends[ends > starts[-1]]
        if later.size == 0:
            raise ValueError(f"the driven inverter makes no {out} edge after the last {into} edge")
        delays.append(later[0] - starts[-1])
    return sum(delays) / 2


def fo4(corner, vdd, temp, title):
    stop = 2 * FO4_PERIOD + 50e-12
    waves = simulate(corner, fo4_deck(corner, vdd, temp, title), title, stop)
    return fo4_delay(waves["time"], waves["v(a)"], waves["v(b)"], vdd)


def main():
    corner = spice.corner_from_environment()

    # one phase: ck2g edges and the bench driver's delays
    starts = {1: 1.3e-9, 0: 1.7e-9}
    drivers = {0: data_pwl([(starts[1], 1), (starts[0], 0)], 0), 1: data_pwl([], 0), 2: data_pwl([], 0)}
    stop = 2.2e-9
    waves = simulate(corner, clocking_deck(corner, 1, 0.2e-9, stop, "clocking_phase", drivers), "clocking_phase", stop)
    phase = measure_phase(waves)
    driver = measure_driver(waves, starts)

    # demux requirement sweep and the releases of rst
    transitions, schedule = sweep_schedule(phase["ck2g_rise"], phase["ck2g_fall"], 1.2e-9, driver)
    sweep_stop = max(test["clock"] for test in schedule) + 3 * PERIOD
    drivers = {bit: data_pwl(transitions[bit], 0) for bit in range(SLICERS_PER_PHASE)}
    jobs = [("clocking_sweep", clocking_deck(corner, 1, 0.2e-9, sweep_stop, "clocking_sweep", drivers), sweep_stop)]
    stop = RELEASE_START + PERIOD + RUN_AFTER_RELEASE
    releases = [RELEASE_START + number * PERIOD / RELEASES for number in range(RELEASES)]
    for number, release in enumerate(releases):
        title = f"clocking_release{number}"
        jobs.append((title, clocking_deck(corner, PHASES, release, stop, title, step=RELEASE_STEP), stop))

    # at tt, one release with the phases closer than a quarter period, for the reset chain's margin
    if corner.name == "tt":
        title = "clocking_close_phases"
        jobs.append((title, clocking_deck(corner, PHASES, RELEASE_START, stop, title, spacing=CLOSE_SPACING,
                                          step=RELEASE_STEP), stop))

    runs = [simulate(corner, text, title, stop) for title, text, stop in jobs]
    requirement = measure_requirements(runs[0], schedule)
    results = [measure_release(waves, requirement) for waves in runs[1:RELEASES + 1]]
    close = [release_order(waves) for waves in runs[RELEASES + 1:]]

    def worst(key, pick=max):
        return pick(result[key] for result in results)

    power = {block: max(max(result["power"][block]) for result in results) for block in ("buf", "div", "dmx")}
    sync = max(result["power"]["sync"] for result in results)
    phase_power = max(sum(result["power"][block][number] for block in ("buf", "div", "dmx")) + result["power"]["sync"]
                      for result in results for number in range(PHASES))
    figures = {
        "skew_ps": worst("skew") * 1e12,
        "edge_ps": worst("edge") * 1e12,
        "order_errors": sum(result["order_error"] for result in results),
        "setup_ps": worst("setup", min) * 1e12,
        "hold_ps": worst("hold", min) * 1e12,
        "ck1g_margin_ps": min(min(result["ck1g_sides"]) for result in results) * 1e12,
        "ck1g_after_window_start_ps": min(result["ck1g_sides"][0] for result in results) * 1e12,
        "ck1g_before_window_end_ps": min(result["ck1g_sides"][1] for result in results) * 1e12,
        "power_uw": phase_power * 1e6,
        "buf_delay_ps": worst("clock_delay") * 1e12,
        "demux_setup_need_ps": max(value[0] for value in requirement.values()) * 1e12,
        "demux_hold_need_ps": max(value[1] for value in requirement.values()) * 1e12,
        "divider_delay_ps": worst("divider_delay") * 1e12,
        "demux_delay_ps": worst("demux_delay") * 1e12,
        "slicer_delay_min_ps": min(result["slicer_delay"][0] for result in results) * 1e12,
        "slicer_delay_max_ps": max(result["slicer_delay"][1] for result in results) * 1e12,
        "sync_chain_ps": worst("chain", min) * 1e12,
        "sync_pushout_ps": worst("pushout") * 1e12,
        "sync_reset_setup_ps": worst("reset_setup", min) * 1e12,
        "release_latency_min_ps": worst("latency", min) * 1e12,
        "release_latency_max_ps": worst("latency") * 1e12,
        "power_buf_uw": power["buf"] * 1e6,
        "power_div_uw": power["div"] * 1e6,
        "power_demux_uw": power["dmx"] / SLICERS_PER_PHASE * 1e6,
        "power_sync_uw": sync * 1e6,
    }
    if close:
        figures["order_errors_55ps"] = sum(not found["in_order"] for found in close)
    library_vdd, library_temp = LIBRARY_CONDITIONS[corner.process]
    figures["fo4_ps"] = fo4(corner, corner.vdd, corner.temp, "fo4") * 1e12
    figures["fo4_library_ps"] = fo4(corner, library_vdd, library_temp, "fo4_library") * 1e12
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"clocking: {failure}", file=sys.stderr)
        sys.exit(1)
