"""Slicer offset before and after trim with its threshold DAC, over seeded threshold mismatch, the trimmed trip
point with the DFE tap on, and slicer timing."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import frontend, tuning
from model import spice

SEEDS = tuple(range(20))
BITS = 9
LOWEST, HIGHEST = -(1 << (BITS - 1)), (1 << (BITS - 1)) - 1

COMMON_MODE = 0.45
SOURCE_OHMS = 1e3
PERIOD = 250e-12
FIRST_EDGE = 32.5e-12
SAMPLE = 150e-12
STEP = 5e-12
TRIP_STEPS = 9
OFFSET_WINDOW = 0.064
FULL_SCALE_WINDOW = (0.1, 0.612)

# The direct Newton solve of the operating point rarely converges on these models, and the fallbacks that ngspice
# then takes can pass through singular matrices, which the run reports as errors. A 1 Gohm shunt on every node
# keeps the stepping regular (it moves thp and thn alike by about 20 uV). Source stepping goes first: on a deck of
# 21 slicers it takes a fifth of the CPU time of gmin stepping. Each deck still falls back on gmin stepping, then
# on ngspice's own sequence, until one gives a clean log.
OPTIONS = ".options reltol=1e-4 OPERATING_POINT"
OPERATING_POINT = ("noopiter gminsteps=0 rshunt=1e9", "noopiter rshunt=1e9", "rshunt=1e9")
# A deck whose slicers all ran in the deck before, only at other inputs, starts Newton from that deck's operating
# point as .nodeset values and converges in a few iterations; source and gmin stepping take 1 to 40 s a deck and
# fail on some decks at ss and ff. Where it does not converge, the deck runs again afresh.
WARM_START = "rshunt=1e9"
# KLU takes about half the CPU time of the default solver on a deck of 21 slicers, most of it in the ordering. On
# some fresh tap decks at ff every method fails on KLU where gmin stepping on the default solver succeeds, so a
# fresh deck that fails them all runs once more on it.
SOLVER = ".options klu"
LAST_RESORT = "noopiter rshunt=1e9"
NODESETS_A_LINE = 16
# A fresh deck of 21 slicers at ff takes one to five minutes of gmin stepping, or fails, once a tap input is high;
# one of 7 solves in 3 s. Nine keep a dfe_dac to every three slicers of a tap deck.
SLICERS_A_DECK = 9

TAP_BITS = 6
TAP_CODE = (1 << TAP_BITS) - 1
LEVELS = (-3, -1, 1, 3)
# centre of the tap-on brackets a unit of the previous level, near the nominal slicer's h1 at tt (31 to 33 mV)
TAP_GUESS = 0.0325
# With the tap off (h1 = 0, its tails at vss) one input of every tap pair is still high once the previous phase
# has decided, as it has at every edge of the slice, and the switches then hang their nodes on dp and dn. Trims
# found with every input low missed that load, and the lane erred at ss on them, so the tap-off decks hold the
# inputs at a previous level; the crossed dummies make the load the same for every level.
HELD_LEVEL = -1
# At ff fresh decks of 21 slicers with a tap input high fail every method, gmin stepping on the default solver
# included, and run to NaN. The slicers do it, not the bias cell or the tap DACs: with vtap from an ideal source a tap
# deck fails alike, with singular matrices in the devices on dp and dn. A fresh deck starts instead from its slicers'
# last operating points with the tap off, at their own code where they had it, with the code and tap inputs at their
# rails and the bias and tap DAC nodes from a deck of the bias cell and one dfe_dac.
SLICER_NODE = re.compile(r"^(sp|sn|inp|inn|ck|c|tp|tn|thp|thn|q|qb|ql|tq|tqb|xd|xs|xl)(\d+)(?=$|[._])(.*)$")
# halvings of the brackets at a = -1 and +1, 16 mV wide around the line between the slicer's own trips at -3 and +3;
# the tap's own share moves those trips up to 21 mV from the centre of the whole bracket and up to 6.3 mV from the line
INNER_STEPS = 6


class OffsetError(ValueError):
    pass


def simulate(corner, lines, title, name, folder):
    """{name: value} that a deck prints, run with each operating-point method in turn until one succeeds."""
    return spice.values(run_clean(corner, lines, title, name, folder)[0])


def run_clean(corner, lines, title, name, folder, methods=OPERATING_POINT):
    """(log, method) of the first operating-point method in methods with which the deck runs clean."""
    body = "\n".join(lines)
    if OPTIONS not in body:
        raise OffsetError(f"{name}: the deck has no options line")
    failure = None
    for attempt, method in enumerate(methods):
        try:
            log, _ = spice.run(spice.deck(corner, body.replace(OPTIONS, OPTIONS.replace("OPERATING_POINT", method)),
                                          title), name, folder)
        except spice.SimulationError as error:
            failure = error
            continue
        if attempt:
            print(f"{name}: clean with '{method}', the {attempt} method(s) before it were not", file=sys.stderr)
        return log, method
    raise failure


def initial_solution(log):
    """{node: V} of the operating point that a transient starts from, as its log prints it; empty without one."""
    _, found, table = log.partition("Initial Transient Solution")
    if not found:
        return {}
    rows = iter(table.splitlines())
    for row in rows:
        if row.split()[:1] == ["----"]:
            break
    else:
        raise OffsetError("the initial transient solution has no table")
    solution = {}
    for row in rows:
        words = row.split()
        if len(words) != 2:
            break
        if "#" in words[0]:
            continue
        try:
            solution[words[0]] = float(words[1])
        except ValueError:
            raise OffsetError(f"the initial transient solution gives {words[0]} as {words[1]!r}") from None
    if not solution:
        raise OffsetError("the initial transient solution has no node voltages")
    return solution


def nodeset_lines(solution):
    """.nodeset lines that start Newton from the node voltages of a solution."""
    settings = [f"v({node})={volts:.6g}" for node, volts in solution.items()]
    return [".nodeset " + " ".join(settings[start:start + NODESETS_A_LINE])
            for start in range(0, len(settings), NODESETS_A_LINE)]


def slicer_nodes(solution, label):
    """{(prefix, rest): V} of the nodes of slicer `label` in a solution, its label taken out of each name."""
    nodes = {}
    for node, volts in solution.items():
        found = SLICER_NODE.match(node)
        if found and int(found.group(2)) == label:
            nodes[found.group(1), found.group(3)] = volts
    return nodes


def last_solved(tap_off, seed, code):
    """The slicer nodes of a seed at its code with the tap off, else at the code it last had; None if never solved."""
    if (seed, code) in tap_off:
        return tap_off[seed, code]
    return next((nodes for (other, _), nodes in reversed(tap_off.items()) if other == seed), None)


def tap_guess(slicers, tap_off, dac, vdd):
    """{node: V} to start a deck of (seed, code, level or None) slicers from: each slicer's nodes with the tap off as
    last_solved finds them, its code and tap inputs at their rails, and where the tap is on vtap, the bias and each
    dfe_dac as in `dac`, a solution of the bias cell and dfe_dac 0."""
    guess = {}
    groups = set()
    for label, (seed, code, level) in enumerate(slicers):
        nodes = last_solved(tap_off, seed, code)
        if nodes is None:
            raise OffsetError(f"{slicer_name(seed)} has no operating point with the tap off")
        if not LOWEST <= code <= HIGHEST:
            raise OffsetError(f"code {code} is outside {BITS} bits")
        guess.update({f"{prefix}{label}{rest}": volts for (prefix, rest), volts in nodes.items()})
        unsigned = code & ((1 << BITS) - 1)
        for bit in range(BITS):
            guess[f"c{label}_{bit}"] = vdd if unsigned >> bit & 1 else 0.0
        for pair, high in enumerate(tap_states(HELD_LEVEL if level is None else level)):
            guess[f"tp{label}_{pair}"], guess[f"tn{label}_{pair}"] = (vdd, 0.0) if high else (0.0, vdd)
        if level is not None:
            groups.add(label // 3)
    if not groups:
        return guess
    if "vtap0" not in dac:
        raise OffsetError("the tap DAC's solution has no vtap0")
    for group in sorted(groups):
        for node, volts in dac.items():
            if node == "vtap0" or node.startswith("xdfe0."):
                guess[f"vtap{group}" if node == "vtap0" else f"xdfe{group}.{node[len('xdfe0.'):]}"] = volts
    guess.update({node: volts for node, volts in dac.items()
                  if node not in ("vdd", "vss", "phase") and node != "vtap0" and not node.startswith("xdfe")})
    return guess


@dataclass(frozen=True)
class SeedTrim:
    seed: int
    trim: int
    offset_mv: float
    lsb_mv: float
    low_mv: float
    high_mv: float

    @property
    def raw_offset_mv(self):
        """The offset at code 0, from the trimmed offset and the mean LSB."""
        return self.offset_mv - self.trim * self.lsb_mv

    @property
    def range_mv(self):
        """The smaller input-referred full scale of the two signs, measured from zero input."""
        return min(self.high_mv, -self.low_mv)

    def code(self, threshold_mv):
        """The saturated DAC code that sets a threshold of threshold_mv on this slicer."""
        return int(np.clip(self.trim + round(threshold_mv / self.lsb_mv), LOWEST, HIGHEST))


def matched_devices(cell=spice.ROOT / "cells" / "slicer.sp"):
    """(parameter, fins) of every slicer device that takes a threshold offset, in the order of the cell."""
    try:
        return spice.offset_devices(cell)
    except spice.SimulationError as error:
        raise OffsetError(str(error)) from None


def mismatch(seed, devices=None):
    """{parameter: threshold offset in V} of the slicer for one seed."""
    return frontend.mismatch(seed, matched_devices() if devices is None else devices)


def mismatch_text(seed, devices=None):
    """The parameters to append to a slicer instance line, e.g. 'dvt_in_p=0.0123 dvt_in_n=-0.0045 ...'."""
    return " ".join(f"{name}={value:.6g}" for name, value in mismatch(seed, devices).items())


def trip_point(inputs, decisions):
    """The input at which the decisions turn from 0 to 1: midway between the highest 0 and the lowest 1."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or not np.all(np.isfinite(inputs)):
        raise OffsetError("a decision record needs one decision for each finite input")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise OffsetError("decisions must be 0 or 1")
    lows, highs = inputs[decisions == 0], inputs[decisions == 1]
    if not lows.size or not highs.size:
        raise OffsetError("the record does not cross the trip point")
    if lows.max() >= highs.min():
        raise OffsetError(f"decisions are not monotonic: 0 at {lows.max():.6g}, 1 at {highs.min():.6g}")
    return (lows.max() + highs.min()) / 2


def worst(values):
    """(index, value) of the value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise OffsetError("no finite values to pick from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def successive_approximation(decide, count, bits=BITS):
    """Trim codes found as the training logic finds them, for `count` slicers at once.

    From the most significant bit down, each bit is set on trial and kept where the slicer still decides 1 with its
    inputs shorted, so the result is the highest code whose threshold stays below the slicer's own offset.
    decide(codes) returns one decision for each slicer.
    """
    unsigned = [0] * count
    for bit in reversed(range(bits)):
        trial = [value | (1 << bit) for value in unsigned]
        decisions = list(decide([value - (1 << (bits - 1)) for value in trial]))
        if len(decisions) != count:
            raise OffsetError(f"{len(decisions)} decisions for {count} slicers")
        unsigned = [new if high else old for old, new, high in zip(unsigned, trial, decisions)]
    return [value - (1 << (bits - 1)) for value in unsigned]


def bisect(decide, brackets, steps=TRIP_STEPS):
    """A decision record (inputs, decisions) for each (low, high) bracket, all halved at once.

    decide(inputs) returns one decision for each bracket. A decision of 1 moves the bracket's top down.
    """
    low = np.array([bracket[0] for bracket in brackets], dtype=float)
    high = np.array([bracket[1] for bracket in brackets], dtype=float)
    records = [([], []) for _ in brackets]
    for _ in range(steps):
        middle = (low + high) / 2
        decisions = list(decide(list(middle)))
        if len(decisions) != len(brackets):
            raise OffsetError(f"{len(decisions)} decisions for {len(brackets)} brackets")
        for record, value, decision in zip(records, middle, decisions):
            record[0].append(value)
            record[1].append(int(decision))
        chosen = np.array(decisions, dtype=bool)
        high = np.where(chosen, middle, high)
        low = np.where(chosen, low, middle)
    return records


def edge(cycle):
    """Nominal time of a rising clock edge at the source, 50 % point."""
    return FIRST_EDGE + cycle * PERIOD


def differential_sources(label, signal, common_mode=COMMON_MODE):
    """Source values of both inputs: a fixed differential in V, or (time, differential) points for a PWL."""
    if np.isscalar(signal):
        return (f"dc {common_mode + signal / 2:.9g}", f"dc {common_mode - signal / 2:.9g}")
    points = list(signal)
    if not points:
        raise OffsetError(f"slicer {label} has an empty input waveform")
    positive = " ".join(f"{time:.6g} {common_mode + value / 2:.9g}" for time, value in points)
    negative = " ".join(f"{time:.6g} {common_mode - value / 2:.9g}" for time, value in points)
    return f"pwl({positive})", f"pwl({negative})"


def code_lines(label, code):
    """Static code inputs of one DAC, each tied to a rail through 1 kohm."""
    if not LOWEST <= code <= HIGHEST:
        raise OffsetError(f"code {code} is outside {BITS} bits")
    unsigned = code & ((1 << BITS) - 1)
    return [f"rc{label}_{bit} c{label}_{bit} {'vdd' if unsigned >> bit & 1 else 'vss'} 1k" for bit in range(BITS)]


def tap_states(level):
    """(tp0, tp1, tp2) of the previous level a, the thermometer code of the previous phase's three decisions."""
    if level not in LEVELS:
        raise OffsetError(f"previous level {level} is not one of {LEVELS}")
    return tuple(pair < (level + 3) // 2 for pair in range(3))


def tap_lines(label, level, vtap="vtap"):
    """(lines, ports): the tap inputs of one slicer at the previous level, each tied to a rail through 1 kohm, and
    the slicer's DFE ports with its tap tails on vtap."""
    lines = []
    for pair, high in enumerate(tap_states(level)):
        lines += [f"rtp{label}_{pair} tp{label}_{pair} {'vdd' if high else 'vss'} 1k",
                  f"rtn{label}_{pair} tn{label}_{pair} {'vss' if high else 'vdd'} 1k"]
    nets = [f"tp{label}_{pair}" for pair in range(3)] + [f"tn{label}_{pair}" for pair in range(3)]
    return lines, f"{' '.join(nets)} {vtap} tq{label} tqb{label}"


def tap_dac_lines(groups, code=TAP_CODE):
    """The bias cell and a dfe_dac for each group of slicers, all at one static code, each on vtap{group} with the
    route of slicer_bank's vtap."""
    if not 0 <= code <= TAP_CODE:
        raise OffsetError(f"tap code {code} is outside {TAP_BITS} bits")
    bits = " ".join(f"h{bit}" for bit in range(TAP_BITS))
    lines = ["xbias vtail vbst1 vbst2 vcm vdd vss bias"]
    lines += [f"rh{bit} h{bit} {'vdd' if code >> bit & 1 else 'vss'} 1k" for bit in range(TAP_BITS)]
    for group in groups:
        lines += [f"xdfe{group} {bits} vtail vtap{group} vdd vss dfe_dac", f"cwvtap{group} vtap{group} vss {{6f*wire*cfac}}"]
    return lines


def instance(label, code, signal, extra="", supply="vdd", source_ohms=SOURCE_OHMS, common_mode=COMMON_MODE, level=None,
             vtap="vtap"):
    """One slicer with its DAC, inputs from the bus driver over the bus, clock from the shared phase, next stage.

    With a previous level the tap inputs are driven to it and the tap tails hang on vtap; without, the tap tails are
    off and the inputs are held at HELD_LEVEL.
    """
    positive, negative = differential_sources(label, signal, common_mode)
    codes = " ".join(f"c{label}_{bit}" for bit in range(BITS))
    taps, ports = tap_lines(label, HELD_LEVEL, "vss") if level is None else tap_lines(label, level, vtap)
    return "\n".join([
        f"vip{label} sp{label} 0 {positive}",
        f"vin{label} sn{label} 0 {negative}",
        f"rip{label} sp{label} inp{label} {source_ohms:g}",
        f"rin{label} sn{label} inn{label} {source_ohms:g}",
        f"cbp{label} inp{label} vss {{6f*wire*cfac}}",
        f"cbn{label} inn{label} vss {{6f*wire*cfac}}",
        f"rck{label} phase ck{label} 50",
        *code_lines(label, code),
        *taps,
        f"xd{label} {codes} thp{label} thn{label} {supply} vss thr_dac",
        f"xs{label} inp{label} inn{label} thp{label} thn{label} ck{label} q{label} qb{label} {ports} {supply} vss slicer {extra}",
        f"xl{label} q{label} ql{label} vdd vss next_stage",
    ])


NEXT_STAGE = """.subckt next_stage a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
.ends next_stage"""


def common(stop):
    """Supplies, the clock phase, the slicer's next stage and the transient."""
    phase = f"pulse(0 {{vdd}} {FIRST_EDGE - 12.5e-12:.6g} 25p 25p 100p {PERIOD:.6g})"
    return "\n".join(["vdd vdd 0 {vdd}", "vss vss 0 0", f"vphase phase 0 {phase}", NEXT_STAGE, OPTIONS, SOLVER,
                      f".tran {STEP:.6g} {stop:.6g}"])


class Decisions:
    """Runs slicers side by side, each with its own code and input, and reads one decision of each.

    The slicers start precharged from the operating point with the DAC settled. The decision read is the one made
    on the clock edge `cycle`, so earlier edges can set the SR latch first.
    """

    def __init__(self, corner, folder, common_mode=COMMON_MODE, tap_off=None):
        self.corner = corner
        self.folder = Path(folder)
        self.common_mode = common_mode
        self.devices = matched_devices()
        self.methods = OPERATING_POINT
        self.starts = {}
        # {(seed, code): slicer nodes} of the last tap-off deck of each slicer, shared with a later stage's decks
        self.tap_off = {} if tap_off is None else tap_off
        self.dac = None

    def __call__(self, slicers, name, cycle=0, source_ohms=SOURCE_OHMS):
        """One decision for each (seed or None, code, input signal) or (seed or None, code, input signal, previous
        level), at most SLICERS_A_DECK to a deck. A deck with a previous level on any slicer has the tap on."""
        slicers = list(slicers)
        decisions = []
        for start in range(0, len(slicers), SLICERS_A_DECK):
            part = f"{name}_{start // SLICERS_A_DECK}" if len(slicers) > SLICERS_A_DECK else name
            decisions += self.deck(slicers[start:start + SLICERS_A_DECK], part, cycle, source_ohms)
        return decisions

    def deck(self, slicers, name, cycle, source_ohms):
        sample = edge(cycle) + SAMPLE
        lines = [common(sample + 5e-12)]
        groups = set()
        for label, (seed, code, signal, *level) in enumerate(slicers):
            extra = "" if seed is None else mismatch_text(seed, self.devices)
            # one dfe_dac for every three slicers: all slicers of a deck evaluate on one edge, and vtap kicks with
            # the count of tap stacks that switch on it (0.9 mV at a = +3 for 21 on one dfe_dac at tt), so a tap
            # DAC takes three, as many as evaluate together on one vtap in slicer_bank
            vtap = f"vtap{label // 3}"
            if level:
                groups.add(label // 3)
            lines.append(instance(label, code, signal, extra, source_ohms=source_ohms, common_mode=self.common_mode,
                                  level=level[0] if level else None, vtap=vtap))
            lines.append(f".meas tran d{label} find v(q{label}) at={sample:.6g}")
        if groups:
            lines += tap_dac_lines(sorted(groups))
        identity = (cycle, source_ohms, *[(seed, code, *level) for seed, code, _, *level in slicers])
        guess = {}
        if identity not in self.starts and all(last_solved(self.tap_off, seed, code) for seed, code, *_ in slicers):
            guess = tap_guess([(seed, code, *(level or [None])) for seed, code, _, *level in slicers], self.tap_off,
                              self.dac_solution() if groups else {}, self.corner.vdd)
        found = spice.values(self.run(lines, name, identity, guess))
        if not groups:
            for label, (seed, code, *_) in enumerate(slicers):
                self.tap_off.pop((seed, code), None)
                self.tap_off[seed, code] = slicer_nodes(self.starts[identity], label)
        missing = [label for label in range(len(slicers)) if f"d{label}" not in found]
        if missing:
            raise OffsetError(f"{name}: no decision from slicer {missing[0]}")
        return [found[f"d{label}"] > self.corner.vdd / 2 for label in range(len(slicers))]

    def dac_solution(self):
        """The operating point of the bias cell and one dfe_dac at TAP_CODE, solved once."""
        if self.dac is None:
            # ngspice takes a deck without a measure for an empty netlist
            lines = [common(STEP), *tap_dac_lines([0]), f".meas tran vtap find v(vtap0) at={STEP:.6g}"]
            log, _ = run_clean(self.corner, lines, "tap DAC operating point", "tap_dac", self.folder, OPERATING_POINT)
            self.dac = initial_solution(log)
        return self.dac

    def run(self, lines, name, slicers, guess=None):
        """The log of a deck of the given slicers, started from the operating point of their last deck if they had
        one, else from guess if given. The method that solves a fresh deck goes first on the next, as the decks of one
        stage fail alike, and once the default solver was needed the next fresh deck starts on it."""
        title = f"slicer decisions, {name}"
        start = self.starts.get(slicers) or guess
        plain = [line.replace(f"\n{SOLVER}\n", "\n") for line in lines]
        log = None
        if start:
            # a guessed start at ff often solves on the default solver only, in a minute, where KLU fails in two
            bodies = [lines] if slicers in self.starts else [plain] if self.methods is None else [lines, plain]
            for body in bodies:
                try:
                    log, _ = run_clean(self.corner, body + nodeset_lines(start), title, name, self.folder, (WARM_START,))
                except spice.SimulationError:
                    continue
                if body is plain:
                    self.methods = None
                break
            else:
                print(f"{name}: not clean from its starting point, solved afresh", file=sys.stderr)
        if log is None and self.methods is None:
            try:
                log, _ = run_clean(self.corner, plain, title, name, self.folder, (LAST_RESORT,))
            except spice.SimulationError:
                self.methods = OPERATING_POINT
        if log is None:
            try:
                log, method = run_clean(self.corner, lines, title, name, self.folder, self.methods)
                self.methods = (method, *[other for other in OPERATING_POINT if other != method])
            except spice.SimulationError:
                print(f"{name}: no method clean on KLU, gmin stepping on the default solver", file=sys.stderr)
                log, _ = run_clean(self.corner, plain, title, name, self.folder, (LAST_RESORT,))
                self.methods = None
        self.starts[slicers] = initial_solution(log)
        return log


def search(decide, slicers, brackets, name, steps=TRIP_STEPS, **options):
    """Decision records of (seed, code, signal maker) slicers, or (seed, code, signal maker, previous level), each
    bracket halved `steps` times; the maker turns a trial value into a signal."""
    counter = iter(range(1, steps + 1))

    def decide_at(values):
        return decide([(seed, code, maker(value), *level) for (seed, code, maker, *level), value in zip(slicers, values)],
                      f"{name}_{next(counter)}", **options)

    return bisect(decide_at, brackets, steps)


def trips(decide, slicers, brackets, name, **options):
    """Input trip points in V of (seed, code, signal maker) slicers, or (seed, code, signal maker, previous level);
    the maker turns a trial value into a signal."""
    found = []
    for (seed, code, _, *level), record in zip(slicers, search(decide, slicers, brackets, name, **options)):
        try:
            found.append(trip_point(*record))
        except OffsetError as error:
            where = f", previous level {level[0]:+d}" if level else ""
            raise OffsetError(f"{name}, seed {seed}, code {code}{where}: {error}") from None
    return found


def narrowed(bracket, guess, steps):
    """The bracket that `steps` halvings take to the resolution of TRIP_STEPS halvings of bracket, around guess and
    inside bracket, with its ends on the grid that the whole search tests, so that both searches end in one step."""
    if not 1 <= steps <= TRIP_STEPS:
        raise OffsetError(f"{steps} halvings of a bracket, not 1 to {TRIP_STEPS}")
    low, high = bracket
    if not high > low or not np.isfinite(guess):
        raise OffsetError(f"no narrow bracket in ({low:.6g}, {high:.6g}) around {guess:.6g}")
    grid = (high - low) / 2 ** TRIP_STEPS
    half = grid * 2 ** (steps - 1)
    edge = 2 ** (steps - 1)
    middle = low + float(np.clip(round((guess - low) / grid), edge, 2 ** TRIP_STEPS - edge)) * grid
    return middle - half, middle + half


def guided_trips(decide, slicers, brackets, guesses, name, steps, **options):
    """Trip points as trips finds them in brackets, searched first in the narrowed brackets around the guesses;
    a slicer whose trip lies outside its narrowed bracket is searched again in its whole one."""
    narrow = [narrowed(bracket, guess, steps) for bracket, guess in zip(brackets, guesses)]
    records = search(decide, slicers, narrow, name, steps, **options)
    found, again = [], []
    for index, record in enumerate(records):
        try:
            found.append(trip_point(*record))
        except OffsetError:
            found.append(None)
            again.append(index)
    if again:
        wide = trips(decide, [slicers[index] for index in again], [brackets[index] for index in again], f"{name}_whole",
                     **options)
        for index, value in zip(again, wide):
            found[index] = value
    return found


def characterise(corner, folder, seeds, common_mode=COMMON_MODE, tap_off=None):
    """Trim code, trimmed offset, LSB and full scale of one slicer and its DAC for each seed, at one corner.

    Every seed is trimmed with its inputs shorted at common_mode (V). Its input trip points are then found by
    bisection at the trim code and at both ends of the code range. tap_off, if given, takes each slicer's last
    operating point.
    """
    seeds = list(seeds)
    decide = Decisions(corner, folder, common_mode, tap_off)
    counter = iter(range(1, BITS + 1))
    codes = successive_approximation(
        lambda trial: decide([(seed, code, 0.0) for seed, code in zip(seeds, trial)], f"trim_{next(counter)}"), len(seeds))

    slicers, brackets = [], []
    for seed, trim in zip(seeds, codes):
        slicers += [(seed, trim, float), (seed, HIGHEST, float), (seed, LOWEST, float)]
        brackets += [(-OFFSET_WINDOW, OFFSET_WINDOW), FULL_SCALE_WINDOW, (-FULL_SCALE_WINDOW[1], -FULL_SCALE_WINDOW[0])]
    found = np.array(trips(decide, slicers, brackets, "trip")).reshape(len(seeds), 3) * 1e3

    return [SeedTrim(seed, trim, float(trimmed), float((high - low) / (HIGHEST - LOWEST)), float(low), float(high))
            for seed, trim, (trimmed, high, low) in zip(seeds, codes, found)]


def tap_trips(corner, folder, trims, common_mode=COMMON_MODE, tap_off=None):
    """Input trip points (mV) of each trimmed slicer with the tap on at TAP_CODE, one row a slicer, one column for
    each previous level in LEVELS.

    Each slicer keeps the trim code found with the tap off, and its brackets sit around its trimmed trip point moved
    by TAP_GUESS a unit of the previous level. The trips at a = -3 and +3 are searched first; those at -1 and +1 are
    then searched in brackets narrowed around the line between them. Fresh decks start from the slicers' operating
    points in tap_off, as characterise leaves them.
    """
    decide = Decisions(corner, folder, common_mode, tap_off)
    outer = [LEVELS.index(-3), LEVELS.index(3)]
    inner = [index for index in range(len(LEVELS)) if index not in outer]

    def cases(columns):
        slicers, brackets = [], []
        for trim in trims:
            for column in columns:
                centre = trim.offset_mv * 1e-3 + LEVELS[column] * TAP_GUESS
                slicers.append((trim.seed, trim.trim, float, LEVELS[column]))
                brackets.append((centre - OFFSET_WINDOW, centre + OFFSET_WINDOW))
        return slicers, brackets

    found = np.zeros((len(trims), len(LEVELS)))
    found[:, outer] = np.array(trips(decide, *cases(outer), "tap")).reshape(len(trims), len(outer))
    low, high = found[:, outer[0]], found[:, outer[1]]
    guesses = [low[row] + (LEVELS[column] + 3) / 6 * (high[row] - low[row])
               for row in range(len(trims)) for column in inner]
    found[:, inner] = np.array(guided_trips(decide, *cases(inner), guesses, "tap_inner", INNER_STEPS)).reshape(
        len(trims), len(inner))
    return found * 1e3


def tap_weight(trips_mv, levels=LEVELS):
    """h1 in mV a unit of the previous level, from one slicer's trip points at a = -3 and +3."""
    trips_mv = np.asarray(trips_mv, dtype=float)
    levels = list(levels)
    if trips_mv.shape != (len(levels),) or not np.all(np.isfinite(trips_mv)):
        raise OffsetError("a tap weight needs one finite trip point for each previous level")
    if -3 not in levels or 3 not in levels:
        raise OffsetError("a tap weight needs the trip points at a = -3 and +3")
    weight = (trips_mv[levels.index(3)] - trips_mv[levels.index(-3)]) / 6
    if weight <= 0:
        raise OffsetError(f"the tap moves the trip point against the previous level ({weight:.3g} mV a unit)")
    return float(weight)


def tap_deviations(trips_mv, tap_off_mv, weight_mv, levels=LEVELS):
    """(whole, tap) in mV, one row a slicer: trip(a) - h1 a, and the tap's own share trip(a) - trip at tap off - h1 a."""
    trips_mv = np.asarray(trips_mv, dtype=float)
    tap_off_mv = np.asarray(tap_off_mv, dtype=float)
    if trips_mv.ndim != 2 or trips_mv.shape != (tap_off_mv.size, len(levels)) or tap_off_mv.ndim != 1:
        raise OffsetError("tap deviations need one trip point for each slicer and previous level, and one tap-off trip")
    if not (np.all(np.isfinite(trips_mv)) and np.all(np.isfinite(tap_off_mv)) and np.isfinite(weight_mv)):
        raise OffsetError("tap deviations need finite trip points and a finite tap weight")
    whole = trips_mv - weight_mv * np.asarray(levels, dtype=float)
    return whole, whole - tap_off_mv[:, None]


def tap_figures(seeds, tap_off_mv, trips_mv, nominal_trips_mv):
    """Residual offset with the tap off and on, the tap's own share, the tap weight, and the seeds they come from.

    The residual of a seed is the larger of its trimmed offset at tap off and its worst trip(a) - h1 a, with h1 from
    the nominal slicer's own trips.
    """
    seeds = list(seeds)
    tap_off_mv = np.asarray(tap_off_mv, dtype=float)
    if len(seeds) != tap_off_mv.size:
        raise OffsetError(f"{len(seeds)} seeds and {tap_off_mv.size} tap-off trip points")
    weight = tap_weight(nominal_trips_mv)
    whole, tap = tap_deviations(trips_mv, tap_off_mv, weight)
    residual_seed, residual = worst(np.maximum(np.abs(tap_off_mv), np.abs(whole).max(axis=1)))
    tap_seed, tap_share = worst(np.abs(tap).max(axis=1))
    return {"residual_mv": residual, "residual_tap_off_mv": abs(worst(tap_off_mv)[1]), "tap_offset_mv": tap_share,
            "tap_weight_mv": weight, "residual_seed": seeds[residual_seed], "tap_offset_seed": seeds[tap_seed]}


def sampling(corner, folder, common_mode=COMMON_MODE):
    """Sampling instant and aperture (ps) of the nominal slicer, and its memory of the previous decision (mV).

    An input step from v0 + a (1 - f) down to v0 - a f, around the slicer's own trip v0, is decided high once it comes
    after the instant by which a fraction f of the slicer's sensitivity has passed. Bisection on the step time finds
    that instant for f = 0.1, 0.5 and 0.9, and the aperture is the 10 to 90 % width.
    """
    decide = Decisions(corner, folder, common_mode)
    nominal = trips(decide, [(None, 0, float)], [(-0.008, 0.008)], "nominal")[0]

    swing, ramp = 4e-3, 2e-12
    fractions = (0.1, 0.5, 0.9)

    def step(fraction):
        before, after = nominal + swing * (1 - fraction), nominal - swing * fraction
        return lambda time: [(0, before), (time, before), (time + ramp, after)]

    window = (edge(0) - 30e-12, edge(0) + 50e-12)
    instants = trips(decide, [(None, 0, step(fraction)) for fraction in fractions], [window] * 3, "aperture",
                     source_ohms=50)
    middle = edge(0) + PERIOD / 2

    def history(first):
        return lambda value: [(0, first), (middle, first), (middle + 25e-12, value)]

    after_low, after_high = trips(decide, [(None, 0, history(-0.05)), (None, 0, history(0.05))],
                                  [(nominal - 0.008, nominal + 0.008)] * 2, "memory", cycle=1)
    pin = pin_edge(corner, folder, common_mode)
    return {"sample_ps": (instants[1] + ramp / 2 - pin) * 1e12, "aperture_ps": (instants[2] - instants[0]) * 1e12,
            "memory_mv": (after_high - after_low) * 1e3, "nominal_mv": nominal * 1e3}


def pin_edge(corner, folder, common_mode=COMMON_MODE):
    """Time at which the clock at the slicer pin crosses vdd/2 on the first rising edge."""
    lines = [common(edge(0) + 50e-12), instance(0, 0, 0.0, common_mode=common_mode),
             f".meas tran pin when v(ck0)={corner.vdd / 2:.6g} rise=1"]
    found = simulate(corner, lines, "slicer clock pin", "pin", folder)
    if "pin" not in found:
        raise OffsetError("the clock never reaches the slicer pin")
    return found["pin"]


def timing(corner, folder, common_mode=COMMON_MODE):
    """Clock-to-q, kickback at the bus and power of the nominal slicer with its DAC at 4 GHz."""
    cycles = 6
    stop = edge(cycles - 1) + 200e-12
    half = corner.vdd / 2

    def alternating(amplitude):
        points = [(0, amplitude)]
        for cycle in range(1, cycles):
            change = edge(cycle - 1) + PERIOD / 2
            value = amplitude if cycle % 2 == 0 else -amplitude
            points += [(change, -value), (change + 25e-12, value)]
        return points

    signals = {"toggle1": alternating(0.001), "toggle17": alternating(0.017), "toggle300": alternating(0.3),
               "static2": 0.002, "static300": 0.3}
    lines = [common(stop)]
    for label, (name, signal) in enumerate(signals.items()):
        lines += [f"vdd{label} vdd{label} 0 {{vdd}}", instance(label, 0, signal, supply=f"vdd{label}", common_mode=common_mode)]
        lines.append(f".meas tran power{label} avg i(vdd{label}) from={edge(2):.6g} to={edge(cycles - 2):.6g}")
        if name.startswith("toggle"):
            for cycle in range(2, cycles):
                direction = "rise" if cycle % 2 == 0 else "fall"
                lines.append(f".meas tran ckq{label}_{cycle} trig v(ck{label}) val={half:.6g} rise={cycle + 1} "
                             f"targ v(q{label}) val={half:.6g} td={edge(cycle):.6g} {direction}=1")
        else:
            window = f"from={edge(2) - 100e-12:.6g} to={edge(3) + 150e-12:.6g}"
            for side in ("inp", "inn"):
                lines += [f".meas tran high_{side}{label} max v({side}{label}) {window}",
                          f".meas tran low_{side}{label} min v({side}{label}) {window}"]
            lines += [f".meas tran high{label} max par('v(inp{label})-v(inn{label})') {window}",
                      f".meas tran low{label} min par('v(inp{label})-v(inn{label})') {window}"]
    found = simulate(corner, lines, "slicer timing at 4 GHz", "timing", folder)

    def read(name):
        if name not in found:
            raise OffsetError(f"timing: measure {name} failed")
        return found[name]

    figures = {}
    for label, (name, signal) in enumerate(signals.items()):
        figures[f"power_{name}"] = -read(f"power{label}") * corner.vdd * 1e6
        if name.startswith("toggle"):
            figures[f"ckq_{name}"] = max(read(f"ckq{label}_{cycle}") for cycle in range(2, cycles)) * 1e12
        else:
            differential = max(read(f"high{label}") - signal, signal - read(f"low{label}"))
            side = max(max(read(f"high_{side}{label}") - level, level - read(f"low_{side}{label}"))
                       for side, level in (("inp", common_mode + signal / 2), ("inn", common_mode - signal / 2)))
            figures[f"kick_{name}"] = differential * 1e3
            figures[f"kick_side_{name}"] = side * 1e3
    return figures


def dac_transfer(corner, folder, codes, source_ohms=1e3, name="dac", common_mode=COMMON_MODE):
    """Differential DAC output (V) and DAC supply power (W) at the given codes, the slicer as its load.

    Each code is an operating point of its own, with ck held low, and every code input is driven through source_ohms.
    """
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "vdac vdac 0 {vdd}", "vck ck 0 dc 0",
             f"vip inp 0 dc {common_mode:.6g}", f"vin inn 0 dc {common_mode:.6g}",
             *[f"vc{bit} bit{bit} 0 dc 0" for bit in range(BITS)],
             *[f"rc{bit} bit{bit} c{bit} {source_ohms:g}" for bit in range(BITS)],
             "xd c0 c1 c2 c3 c4 c5 c6 c7 c8 thp thn vdac vss thr_dac", f"xs inp inn thp thn ck q qb {frontend.tap_ports('')} vdd vss slicer",
             OPTIONS, ".control"]
    for index, code in enumerate(codes):
        if not LOWEST <= code <= HIGHEST:
            raise OffsetError(f"code {code} is outside {BITS} bits")
        unsigned = code & ((1 << BITS) - 1)
        lines += [f"alter vc{bit} dc = {corner.vdd if unsigned >> bit & 1 else 0:.6g}" for bit in range(BITS)]
        lines += ["op", f"let out{index} = v(thp) - v(thn)", f"let supply{index} = -i(vdac)",
                  f"print out{index} supply{index}"]
    lines.append(".endc")
    found = simulate(corner, lines, "threshold DAC transfer", name, folder)
    if any(f"out{index}" not in found or f"supply{index}" not in found for index in range(len(codes))):
        raise OffsetError(f"{name}: a code has no operating point")
    output = np.array([found[f"out{index}"] for index in range(len(codes))])
    power = np.array([found[f"supply{index}"] for index in range(len(codes))]) * corner.vdd
    return output, power


def carry_codes(bits=BITS):
    """Both codes of every major carry (bit j set, all below it cleared), the codes around zero, where the supply
    current peaks, both ends, and the two alternating codes (offset binary 010101010 and 101010101)."""
    lowest, highest = -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    codes = {lowest, highest, *range(-16, 16), -86, 85}
    for bit in range(bits):
        codes |= {lowest + (1 << bit) - 1, lowest + (1 << bit)}
    return sorted(codes)


def nonlinearity(codes, output):
    """Largest differential nonlinearity in LSB over the steps between neighbouring codes present.

    The LSB is the mean step from the lowest code given to the highest.
    """
    codes = np.asarray(codes)
    output = np.asarray(output, dtype=float)
    if codes.ndim != 1 or codes.shape != output.shape or codes.size < 3 or not np.all(np.isfinite(output)):
        raise OffsetError("a DAC transfer needs a finite output at each of three codes or more")
    if np.any(np.diff(codes) <= 0):
        raise OffsetError("DAC codes must rise")
    lsb = (output[-1] - output[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise OffsetError("the DAC transfer falls from the lowest code to the highest")
    steps = np.diff(codes) == 1
    if not steps.any():
        raise OffsetError("no two neighbouring codes to take a step from")
    return float(np.max(np.abs(np.diff(output)[steps] / lsb - 1)))


def dac_settling(corner, folder, final, common_mode=COMMON_MODE):
    """Time in ns for the DAC output to settle within half an LSB after the code steps from lowest to highest."""
    start, stop = 1e-9, 21e-9
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "vphase phase 0 dc 0",
             f"vip inp 0 dc {common_mode:.6g}", f"vin inn 0 dc {common_mode:.6g}",
             "vlow low 0 dc 0", f"vhigh high 0 pwl(0 0 {start:.6g} 0 {start + 25e-12:.6g} {{vdd}})",
             f"vsign sign 0 pwl(0 {{vdd}} {start:.6g} {{vdd}} {start + 25e-12:.6g} 0)",
             *[f"rc{bit} c{bit} high 1k" for bit in range(BITS - 1)], f"rc{BITS - 1} c{BITS - 1} sign 1k",
             "xd c0 c1 c2 c3 c4 c5 c6 c7 c8 thp thn vdd vss thr_dac",
             f"xs inp inn thp thn phase q qb {frontend.tap_ports('')} vdd vss slicer",
             OPTIONS, f".tran 10p {stop:.6g}"]
    lsb = final[1]
    lines.append(f".meas tran settled when par('v(thp)-v(thn)')={final[0] - lsb / 2:.9g} rise=last")
    found = simulate(corner, lines, "threshold DAC settling", "settling", folder)
    if "settled" not in found:
        raise OffsetError("settling: the DAC output never comes within half an LSB of its final value")
    return (found["settled"] - start) * 1e9


def capacitance(corner, folder, common_mode=COMMON_MODE):
    """Largest small-signal capacitance (fF) at one input and at the clock pin, with ck low and with ck high.

    The inputs sit 10 mV apart so that the latch has one state with ck high.
    """
    frequency = 1e9
    figures = {"cin": 0.0, "cck": 0.0}
    for state, level in (("low", 0.0), ("high", corner.vdd)):
        for key, pin in (("cin", "vip"), ("cck", "vck")):
            lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", *code_lines(0, 0),
                     "xd c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 thp thn vdd vss thr_dac",
                     f"xs inp inn thp thn ck q qb {frontend.tap_ports('')} vdd vss slicer", "xl q ql vdd vss next_stage", NEXT_STAGE,
                     f"vip inp 0 dc {common_mode + 0.005:.6g}{' ac 1' if pin == 'vip' else ''}",
                     f"vin inn 0 dc {common_mode - 0.005:.6g}",
                     f"vck ck 0 dc {level:.6g}{' ac 1' if pin == 'vck' else ''}",
                     OPTIONS, ".control", f"ac lin 1 {frequency:g} {frequency:g}",
                     f"let admittance = imag(i({pin}))", "print admittance", ".endc"]
            name = f"{key}_{state}"
            found = simulate(corner, lines, f"slicer {key}, ck {state}", name, folder)
            if "admittance" not in found:
                raise OffsetError(f"{name}: no admittance")
            figures[key] = max(figures[key], abs(found["admittance"]) / (2 * np.pi * frequency) * 1e15)
    return figures


def slicer_name(seed):
    return "nominal" if seed is None else f"seed {seed}"


def main():
    corner = spice.corner_from_environment()
    trim = tuning.tuned(corner).code
    common_mode = frontend.common_mode(corner, corner.folder / "common_mode", trim)
    tap_off = {}
    *results, nominal = characterise(corner, corner.folder / "trim", SEEDS + (None,), common_mode, tap_off)
    for result in results + [nominal]:
        print(f"{slicer_name(result.seed)}: trim {result.trim}, trimmed {result.offset_mv:.3f} mV, raw {result.raw_offset_mv:.2f} mV, "
              f"lsb {result.lsb_mv:.4f} mV, full scale {result.low_mv:.1f} to {result.high_mv:.1f} mV", file=sys.stderr)

    *tapped, nominal_tapped = tap_trips(corner, corner.folder / "tap", results + [nominal], common_mode, tap_off)
    for result, found in zip(results + [nominal], tapped + [nominal_tapped]):
        print(f"{slicer_name(result.seed)}: tap on at code {TAP_CODE}, trip "
              + ", ".join(f"{value:.3f} mV at a = {level:+d}" for level, value in zip(LEVELS, found)), file=sys.stderr)
    tap = tap_figures(SEEDS, [result.offset_mv for result in results], tapped, nominal_tapped)

    folder = corner.folder / "timing"
    codes = carry_codes()
    output, dac_power = dac_transfer(corner, folder, codes, common_mode=common_mode)
    lsb = (output[-1] - output[0]) / (codes[-1] - codes[0])
    settle = dac_settling(corner, folder, (output[-1], lsb), common_mode)
    sample = sampling(corner, folder, common_mode)
    timed = timing(corner, folder, common_mode)
    capacitances = capacitance(corner, folder, common_mode)

    figures = {
        "residual_mv": tap["residual_mv"],
        "residual_tap_off_mv": tap["residual_tap_off_mv"],
        "residual_seed": tap["residual_seed"],
        "tap_offset_mv": tap["tap_offset_mv"],
        "tap_offset_seed": tap["tap_offset_seed"],
        "tap_weight_mv": tap["tap_weight_mv"],
        "seeds": len(results),
        "raw_offset_mv": abs(worst([result.raw_offset_mv for result in results])[1]),
        "lsb_mv": max(result.lsb_mv for result in results),
        "range_mv": min(result.range_mv for result in results),
        "kickback_mv": max(timed["kick_static2"], timed["kick_static300"]),
        "kickback_side_mv": max(timed["kick_side_static2"], timed["kick_side_static300"]),
        "power_uw": max(timed["power_toggle17"], timed["power_toggle300"])
        + (dac_power.max() - dac_power[codes.index(0)]) * 1e6,
        "ckq_1mv_ps": timed["ckq_toggle1"],
        "ckq_17mv_ps": timed["ckq_toggle17"],
        "ckq_300mv_ps": timed["ckq_toggle300"],
        "sample_ps": sample["sample_ps"],
        "aperture_ps": sample["aperture_ps"],
        "memory_mv": sample["memory_mv"],
        "cin_ff": capacitances["cin"],
        "cck_ff": capacitances["cck"],
        "dac_dnl_lsb": nonlinearity(codes, output),
        "dac_settle_ns": settle,
        "dac_power_uw": dac_power.max() * 1e6,
        "common_mode_mv": common_mode * 1e3,
        "tune_code": trim,
        "cpu_s": spice.cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OffsetError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
