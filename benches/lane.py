"""Transistor lane: far end, channel, and the whole slice at one corner on the codes that rx_logic trains on the model,
its d2g words compared with the symbols sent."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from benches import frontend, logic, offset, tuning
from benches import model as model_bench
from benches.model import sampling_delay
from model import capture, channel, eye, farend, spice, stateye, tables

UI = 62.5e-12
PERIOD = 4 * UI
RAMP = 25e-12
START = 0.4e-9
SETTLE = 33
COMPARED = 127
SENT = SETTLE + COMPARED + 8
RELEASE = 1.1e-9
TAIL = 1.6e-9
# a 2 ps ceiling moved the typical lane's eye by 0.6 mV and no decision against 1 ps, at two thirds of the time
STEP = 1e-12
MAX_STEP = 2e-12
SOLVER = ".option klu"
LOSS_DB = 6.0
CODES = range(8)
LANE_SEEDS = frontend.LANE_SEEDS
PHASES = 4
SLICERS = 12
BITS = 9
FIRST_CODE = 4
PRBS_PERIOD = 127
PREAMBLE = 24

# the specification's smallest sub-eye at the slicer inputs
EYE_HEIGHT = 35e-3
EYE_WIDTH_UI = 0.3

# ports of rx_slice: supplies, pads, clocks, rst, cal, boost, twelve 9-bit codes, d2g, ck1g, the gm/g loop's
# controls, trim and comparator
CODE_PORTS = " ".join(f"c{slicer}_{bit}" for slicer in range(SLICERS) for bit in range(BITS))
D2G_PORTS = " ".join(f"d2g{bit}" for bit in range(2 * SLICERS))
TRIM_PORTS = " ".join(f"trim{bit}" for bit in range(tuning.BITS))
# the DFE tap weight h1, code 0 (tap tails off) until training sets it
TAP_PORTS = " ".join(f"h{bit}" for bit in range(6))
SLICE = f"vdd vss padp padn ck0 ck1 ck2 ck3 rst cal b0 b1 b2 {CODE_PORTS} {D2G_PORTS} ck1g trun tcal {TRIM_PORTS} tcmp {TAP_PORTS}"


class TrainingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Choice:
    code: int
    sample_at: float
    thresholds: tuple
    screened: dict

    @property
    def final(self):
        return self.screened[self.code]


@dataclass(frozen=True)
class Setting:
    """What the lane deck runs on: boost code, sampling instant after the far end's edge, slicers and DAC codes."""

    code: int
    sample_at: float
    delay: float
    codes: tuple
    trims: tuple
    common_mode: float
    figures: dict


def margin(found):
    """How many times over the eye clears the specification's sub-eye, in its tighter direction."""
    return min(found.common_height / EYE_HEIGHT, found.width_ui / EYE_WIDTH_UI)


def climb(score, start, codes):
    """The code of highest score and every score taken, stepping from start towards the better neighbour.

    The walk stops at the first code that is no better than the best so far, so a score that rises and then
    falls with boost costs three or four runs instead of one for every code.
    """
    codes = list(codes)
    if start not in codes:
        raise ValueError(f"the first code {start} is not among {codes}")
    scores = {start: score(start)}
    best = start
    for step in (1, -1):
        code = best + step
        while code in codes:
            if code not in scores:
                scores[code] = score(code)
            if scores[code] <= scores[best]:
                break
            best = code
            code += step
        if best != start:
            break
    return best, scores


def characterise_slicers(corner, folder, boost, thresholds, trim):
    """Common mode, trims, DAC codes and sampling delay of the lane's slicers.

    The DAC's step moves with the slicer's input common mode, so the slicers are characterised at the CTLE's own
    output common mode at the corner and boost code, and not at the offset bench's default of 0.45 V.
    """
    common_mode = frontend.common_mode(corner, folder / "common_mode", trim, codes=[boost])
    trims = offset.characterise(corner, folder / "trim", LANE_SEEDS, common_mode)
    codes = [trim.code(thresholds[slicer % 3]) for slicer, trim in enumerate(trims)]
    delay = sampling_delay(corner, folder / "sampling", common_mode=common_mode)
    return common_mode, trims, codes, delay


def trip_points(trims, codes):
    """Each slicer's threshold in mV at its DAC code, from its offset at code 0 and its measured step."""
    if len(trims) != SLICERS or len(codes) != SLICERS:
        raise offset.OffsetError(f"{len(trims)} trims and {len(codes)} codes for {SLICERS} slicers")
    found = np.array([trim.raw_offset_mv + code * trim.lsb_mv for trim, code in zip(trims, codes)], dtype=float)
    if not np.all(np.isfinite(found)):
        raise offset.OffsetError("a slicer's trim or step is not finite")
    return found


def threshold_placement(trips_mv, centres_mv, heights_mv):
    """Worst distance of an outer slicer's threshold from its sub-eye's centre, in % of that sub-eye's height.

    Slicer s serves sub-eye s mod 3 (lowest up), and the middle sub-eye is left out. Centres and heights are those
    of the sub-eyes at the common sampling instant.
    """
    trips_mv = np.asarray(trips_mv, dtype=float)
    centres_mv = np.asarray(centres_mv, dtype=float)
    heights_mv = np.asarray(heights_mv, dtype=float)
    if trips_mv.shape != (SLICERS,) or centres_mv.shape != (3,) or heights_mv.shape != (3,):
        raise eye.EyeError("placement needs twelve thresholds and three sub-eyes")
    if not (np.all(np.isfinite(trips_mv)) and np.all(np.isfinite(centres_mv)) and np.all(np.isfinite(heights_mv))):
        raise eye.EyeError("placement input holds a value that is not finite")
    if np.any(heights_mv[[0, 2]] <= 0):
        raise eye.EyeError("an outer sub-eye is shut at the common instant, so it has no centre")
    outer = [slicer for slicer in range(SLICERS) if slicer % 3 != 1]
    return max(abs(trips_mv[slicer] - centres_mv[slicer % 3]) / heights_mv[slicer % 3] * 100 for slicer in outer)


def static_inputs(boost, codes, trim, cal=0):
    """Digital inputs of the slice, each tied to a rail through 1 kohm; the gm/g loop runs at its trim."""
    lines = [f"Rb{bit} b{bit} {'vdd' if boost >> bit & 1 else 'vss'} 1k" for bit in range(3)]
    lines.append(f"Rcal cal {'vdd' if cal else 'vss'} 1k")
    lines += ["Rtrun trun vdd 1k", "Rtcal tcal vss 1k"]
    lines += [f"Rtrim{bit} trim{bit} {'vdd' if value else 'vss'} 1k"
              for bit, value in enumerate(tuning.code_bits(trim))]
    lines += [f"R{port} {port} vss 1k" for port in TAP_PORTS.split()]
    for slicer, code in enumerate(codes):
        unsigned = code & ((1 << BITS) - 1)
        lines += [f"Rc{slicer}_{bit} c{slicer}_{bit} {'vdd' if unsigned >> bit & 1 else 'vss'} 1k" for bit in range(BITS)]
    return "\n".join(lines)


def slice_instance(seeds):
    """rx_slice with each slicer's seeded threshold offsets, passed down as parameters."""
    devices = offset.matched_devices()
    params = []
    for slicer, seed in enumerate(seeds):
        for name, value in offset.mismatch(seed, devices).items():
            params.append(f"s{slicer}_{name}={value:.6g}")
    loop = [tuning.parameters("ctle_replica", prefix="replica_"), tuning.parameters("ctle_tune", prefix="tune_")]
    return f"Xdut {SLICE} rx_slice " + " ".join(params + [frontend.ctle_mismatch(prefix="ctle_")] + loop)


def front_end(seeds, trim):
    """rx_term, bias, gm/g loop and ctle driving the bus and the twelve seeded slicers, clocks held low.

    The DACs are left out: their outputs are static here, so the slicers' thresholds come from a bench source
    at the DAC's common mode through the DAC's output resistance.
    """
    lines = ["Xterm padp padn inp inn cal calb vcm vdd vss rx_term",
             *tuning.front_end(trim, frontend.ctle_mismatch(), vss="vss"),
             "Cbusp outp vss {6f*wire*cfac}", "Cbusn outn vss {6f*wire*cfac}",
             "Rcal cal vss 1k", "Rcalb calb vdd 1k", "Rck ck vss 50",
             "Vthreshold threshold 0 {0.657*vdd}"]
    for slicer, seed in enumerate(seeds):
        lines += [f"Rthp{slicer} threshold thp{slicer} 48.6k", f"Rthn{slicer} threshold thn{slicer} 48.6k",
                  f"Xs{slicer} outp outn thp{slicer} thn{slicer} ck q{slicer} qb{slicer} {frontend.tap_ports(slicer)} vdd vss slicer "
                  + offset.mismatch_text(seed)]
    return "\n".join(lines)


def front_end_eye(corner, folder, channel_path, seeds, code, trim, symbols=SENT, settle=SETTLE):
    """The eye at the slicer inputs for one boost code, from a transient of the far end, channel and front end."""
    text, sent = farend.far_end(channel.FAR_END_NODES, symbols, START)
    name = f"front_{code}_{symbols}"
    stop = START + symbols * UI + 0.3e-9
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        text,
        channel.bench_lines(channel_path),
        *[f"Rb{bit} b{bit} {'vdd' if code >> bit & 1 else 'vss'} 1k" for bit in range(3)],
        front_end(seeds, trim),
        SOLVER,
        f".tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control", "run", f"write {name}.raw v(outp) v(outn)", ".endc",
    ])
    text = spice.deck(corner, body, f"lane front end, boost {code}", includes=["cells/ctle.sp"])
    _, waves = spice.run_steady(text, name, folder, stop=stop, raw=f"{name}.raw")
    levels = sent["victim"][settle:settle + min(COMPARED, symbols - settle)]
    first = START + settle * UI
    differential = waves["v(outp)"] - waves["v(outn)"]
    delay = eye.find_delay(waves["time"], differential, levels, first, UI, (0, 4 * UI))
    return eye.measure(waves["time"], differential, levels, first, UI, delay)


def choose_boost(corner, folder, channel_path, seeds, trim):
    """The boost code whose eye at the slicer inputs clears the specification's sub-eye by the widest factor.

    Each code tried runs over the symbols that the lane compares, which cover the whole PRBS7 period. A shorter
    pattern misses some of the worst neighbours, which set the outer sub-eyes' width at the higher codes, and
    ranked an over-equalised code first.
    """
    screened = {}

    def screen(code):
        screened[code] = front_end_eye(corner, folder, channel_path, seeds, code, trim)
        return margin(screened[code])

    code, _ = climb(screen, FIRST_CODE, CODES)
    final = screened[code]
    sample_at = (0.5 + final.common_centre) * UI + final.delay
    return Choice(code, sample_at, final.common_thresholds, screened)


def trained_instant(table, boost, phase):
    """Sampling instant in seconds after the far end's symbol edge for a trained boost code and signed phase code.

    The front-end model reads phase code p from the cursors taken p steps of the table's phase step after the
    code's common instant, so a positive code samples later.
    """
    if not 0 <= boost < len(table.codes):
        raise TrainingError(f"boost code {boost} is not in the table's {len(table.codes)} codes")
    if int(phase) != phase or not tables.PHASE_MIN <= phase <= tables.PHASE_MAX:
        raise TrainingError(f"phase code {phase} is outside {tables.PHASE_MIN} to {tables.PHASE_MAX}")
    centre = table.codes[boost].centre_ps
    if not np.isfinite(centre) or centre <= 0:
        raise TrainingError(f"code {boost} has no common instant in the table ({centre})")
    return (centre + phase * tables.PHASE_STEP_PS) * 1e-12


def model_eye(link, sent, sample_at):
    """Smallest sub-eye in mV by superposition over the symbols that the lane compares, at sample_at after each edge."""
    aggressors = [sent["aggressor_a"], sent["aggressor_b"]]
    instant = sample_at / (UI / link.samples_per_ui)
    return stateye.pattern_eye(link, sent["victim"], aggressors, instant, SETTLE, COMPARED).height


def eye_at(time, wave, levels, sample_at, thresholds=None):
    """Sub-eyes of the compared symbols, the common instant at sample_at after each symbol's far-end edge."""
    first = START + SETTLE * UI
    return eye.measure(time, wave, levels, first, UI, sample_at - UI / 2, thresholds=thresholds, instant=0.0)


def trim_spread(trims):
    """Widest range of one slicer's trim code across the boost codes, in trim LSB."""
    trims = np.asarray(trims)
    if trims.ndim != 2 or trims.shape[1] != SLICERS or trims.shape[0] < 2 or trims.dtype.kind not in "iu":
        raise TrainingError(f"trims must be integer rows of {SLICERS} slicers for two or more codes")
    return int(np.max(trims.max(axis=0) - trims.min(axis=0)))


def words_of_bits(words, vdd):
    """Captured d2g voltages as 24-bit words, bit S high where d2g[S] is above vdd/2."""
    words = np.asarray(words, dtype=float)
    if words.ndim != 2 or words.shape[1] != 2 * SLICERS or not np.all(np.isfinite(words)):
        raise capture.CaptureError("captured words must be rows of 24 voltages")
    return [int(word) for word in (words > vdd / 2).astype(np.int64) @ (1 << np.arange(2 * SLICERS))]


def thermometer_rows(levels, vdd):
    """d2g voltages that carry the levels, eight symbols a row in the slice's order."""
    high = (np.asarray(levels).reshape(-1, 2, PHASES) + 3) // 2
    return (high[..., None] > np.arange(3)).reshape(len(high), 2 * SLICERS) * vdd


def replayed_errors(words, vdd, sent, compared, folder, first=SETTLE, count=COMPARED):
    """Errors that rx_logic's decoder and prbs7_chk find in the symbols that capture.compare counted.

    The checker locks only after 64 to 112 symbols, which would leave most of the window unchecked, so it is first
    given PREAMBLE words of the sent pattern leading into the captured ones, as a link that has run for a while
    would have given it. The pattern repeats every 127 symbols, which gives the symbols before the first one sent.
    """
    sent = list(sent)
    if len(sent) <= PRBS_PERIOD or any(sent[index] != sent[index + PRBS_PERIOD]
                                        for index in range(len(sent) - PRBS_PERIOD)):
        raise capture.CaptureError(f"the sent stream does not repeat every {PRBS_PERIOD} symbols")
    captured = words_of_bits(words, vdd)
    leading = [sent[(index - compared.offset) % PRBS_PERIOD] for index in range(-8 * PREAMBLE, 0)]
    preamble = words_of_bits(thermometer_rows(leading, vdd), vdd)
    result = logic.replay(preamble + captured, folder)
    window = range(8 * PREAMBLE + first + compared.offset, 8 * PREAMBLE + first + compared.offset + count)
    if window.start < 8 * PREAMBLE or window.stop > len(result.errors):
        raise capture.CaptureError("the compared window lies outside the replayed words")
    if not all(result.locked[index] for index in window):
        raise capture.CaptureError("rx_logic's checker was not locked over the compared window")
    return sum(result.errors[index] for index in window)


def model_error(model_mv, transistor_mv):
    """|model - transistor| / |transistor| in %; a shut transistor eye keeps its sign in the difference."""
    if not (np.isfinite(model_mv) and np.isfinite(transistor_mv)):
        raise eye.EyeError(f"model eye {model_mv} or transistor eye {transistor_mv} is not finite")
    if transistor_mv == 0:
        raise eye.EyeError("the transistor eye is exactly zero, so no relative error exists")
    return abs(model_mv - transistor_mv) / abs(transistor_mv) * 100


def train_on_model(corner, folder, trim):
    """The model step at the corner, rx_logic trained on its table, and the setting that training gives the lane.

    The slicers' trims, steps and sampling delay come from the model step, which measured the same seeded slicers at
    the CTLE's output common mode over all codes. A training that ends with any cause but NONE stops the bench.
    """
    result = model_bench.model_step(corner, folder / "model", LANE_SEEDS, trim, transients=False)
    training = logic.train(result.tables, folder / "training")
    table = tables.read(result.tables)
    print(f"lane: trained on the model's {corner.name} table: status {training.status}, cause {training.cause}, "
          f"boost {training.boost}, phase {training.phase}, none eligible {int(training.none_eligible)}, "
          f"loop trim {training.tune}, margins {list(training.margins)} LSB, widths {list(training.widths)} steps, "
          f"eligible {[int(flag) for flag in training.eligible]}, codes {list(training.codes)}, "
          f"trims {list(training.trims[training.boost])}, {training.train_us:g} us", file=sys.stderr)
    figures = {"train_cause": logic.CAUSES.index(training.cause), "trained_phase": training.phase,
               "none_eligible": int(training.none_eligible), "trained_margin_lsb": training.margins[training.boost],
               "trained_width_steps": training.widths[training.boost],
               "trained_loop_trim": training.tune, "train_us": training.train_us}
    if training.cause != "NONE":
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        raise TrainingError(f"training on the model ended with cause {training.cause} (status {training.status})")

    sample_at = trained_instant(table, training.boost, training.phase)
    figures["model_code"] = result.code
    figures["trim_spread_lsb"] = trim_spread(training.trims)
    figures["code_common_mode_mv"] = frontend.common_mode(corner, folder / "common_mode", trim,
                                                             codes=[training.boost]) * 1e3
    return result, Setting(training.boost, sample_at, result.sampling_delay, training.codes,
                          result.slicers, result.common_mode, figures)


def choose_on_transients(corner, folder, channel_path, trim):
    """The setting from the lane's own front-end transients and slicer characterisation, for a channel that the
    model step does not run."""
    choice = choose_boost(corner, folder / "front", channel_path, LANE_SEEDS, trim)
    screened = {code: f"{found.common_height * 1e3:.1f} mV {found.width_ui:.3f} UI" for code, found in sorted(choice.screened.items())}
    print(f"lane: boost code {choice.code} from its own transients, eyes at the slicer inputs by code {screened}",
          file=sys.stderr)
    thresholds = [value * 1e3 for value in choice.thresholds]
    common_mode, trims, codes, delay = characterise_slicers(corner, folder, choice.code, thresholds, trim)
    print(f"lane: thresholds {[round(float(value), 1) for value in thresholds]} mV", file=sys.stderr)
    figures = {"front_end_eye_mv": choice.final.common_height * 1e3, "front_end_width_ui": choice.final.width_ui}
    return Setting(choice.code, choice.sample_at, delay, tuple(codes), tuple(trims), common_mode, figures)


def clock_sources(sample_at, delay):
    """Four phases through 50 ohm, phase p rising so that its slicers sample symbols 4n + p at their eye centres."""
    lines = []
    for phase in range(PHASES):
        edge = (START + phase * UI + sample_at - delay) % PERIOD
        lines += [f"Vck{phase} cks{phase} 0 pulse(0 {{vdd}} {edge - RAMP / 2 + PERIOD:.6g} 25p 25p 100p {PERIOD:.6g})",
                  f"Rck{phase} cks{phase} ck{phase} 50"]
    return "\n".join(lines)


def lane_deck(corner, channel_path, code, sample_at, delay, codes, seeds, trim):
    text, sent = farend.far_end(channel.FAR_END_NODES, SENT, START)
    stop = START + SENT * UI + TAIL
    probes = ["v(xdut.outp)", "v(xdut.outn)", "v(xdut.inp)", "v(xdut.inn)", "v(ck1g)", "i(vdd)"]
    probes += [f"v(d2g{bit})" for bit in range(2 * SLICERS)]
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        text,
        channel.bench_lines(channel_path),
        clock_sources(sample_at, delay),
        f"Vrst rsts 0 pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + RAMP:.6g} 0)",
        "Rrst rsts rst 50",
        static_inputs(code, codes, trim),
        slice_instance(seeds),
        *[f"Cd2g{bit} d2g{bit} vss {{2f*wire*cfac}}" for bit in range(2 * SLICERS)],
        SOLVER,
        f".tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control", "run", "write lane.raw " + " ".join(probes), ".endc",
    ])
    return spice.deck(corner, body, "transistor lane", includes=["cells/ctle.sp", "cells/slicer_bank.sp", "cells/rx_slice.sp"]), sent, stop


def loss(text):
    """A channel loss in dB at 8 GHz, finite and above zero."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number of dB: {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"loss must be a positive number of dB, not {text!r}")
    return value


def options(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m benches.lane", description=__doc__)
    parser.add_argument("--loss-db", type=loss, default=LOSS_DB, help="channel loss at 8 GHz (default %(default)g dB); the model step runs only the default, "
                             "so another loss runs on the lane's own choice of code")
    return parser.parse_args(arguments)


def main(arguments=None):
    loss_db = options(arguments).loss_db
    corner = spice.corner_from_environment()
    folder = corner.folder

    trim = tuning.tuned(corner).code
    channel_path = channel.write_netlist(folder, loss_db)
    result = None
    if loss_db == model_bench.LOSS_DB:
        result, setting = train_on_model(corner, folder, trim)
    else:
        setting = choose_on_transients(corner, folder, channel_path, trim)
    trips = trip_points(setting.trims, setting.codes)
    print(f"lane: {loss_db:g} dB channel, boost code {setting.code}, codes {list(setting.codes)}, "
          f"trip points {[round(float(value), 1) for value in trips]} mV at {setting.common_mode * 1e3:.1f} mV "
          f"common mode, sampling {setting.sample_at * 1e12:.2f} ps after the edge, "
          f"sampling delay {setting.delay * 1e12:.1f} ps", file=sys.stderr)

    text, sent, stop = lane_deck(corner, channel_path, setting.code, setting.sample_at, setting.delay, setting.codes,
                                 LANE_SEEDS, trim)
    _, waves = spice.run_steady(text, "lane", folder, stop=stop, raw="lane.raw", minutes=25)
    time = waves["time"]

    # the dividers start at most 0.91 ns after the release at any corner and load, so these words begin before symbol 33
    words = capture.capture(time, [waves[f"v(d2g{bit})"] for bit in range(2 * SLICERS)], waves["v(ck1g)"], corner.vdd,
                            settle=RELEASE + 1e-9)
    compared = capture.compare(capture.decode(words, corner.vdd), sent["victim"], SETTLE, COMPARED)
    replayed = replayed_errors(words, corner.vdd, sent["victim"], compared, folder / "replay")

    # eyes at the instant that the clocks use
    differential = waves["v(xdut.outp)"] - waves["v(xdut.outn)"]
    levels = sent["victim"][SETTLE:SETTLE + COMPARED]
    in_use = [trips[sub::3] / 1e3 for sub in range(3)]
    found = eye_at(time, differential, levels, setting.sample_at, in_use)
    best = eye.measure(time, differential, levels, START + SETTLE * UI, UI, setting.sample_at - UI / 2)
    try:
        placement = threshold_placement(trips, np.array(found.common_thresholds) * 1e3,
                                        np.array(found.common_heights) * 1e3)
    except eye.EyeError as error:
        print(f"lane: no threshold placement: {error}", file=sys.stderr)
        placement = None

    figures = dict(setting.figures)
    if result is not None:
        modelled = model_eye(result.links[setting.code], sent, setting.sample_at)
        figures["model_eye_mv"] = modelled
        figures["model_error_pct"] = model_error(modelled, found.common_height * 1e3)

    first = START + SETTLE * UI
    before = time < START
    input_dc = np.mean(waves["v(xdut.inp)"][before] - waves["v(xdut.inn)"][before])
    window = (time >= first) & (time <= first + COMPARED * UI)
    power = -np.trapezoid(waves["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0]) * corner.vdd

    np.savez_compressed(folder / "eye.npz", time=time, differential=differential, levels=levels, first=first,
                        delay=found.delay, corner=corner.name, sample_at=setting.sample_at, trips=trips)

    print(f"errors = {compared.errors}")
    print(f"symbols = {compared.symbols}")
    print(f"replay_errors = {replayed}")
    print(f"replay_mismatch = {abs(replayed - compared.errors)}")
    print(f"eye_height_mv = {found.common_height * 1e3:.4g}")
    print(f"eye_width_ui = {found.common_width_ui:.4g}")
    if placement is not None:
        print(f"threshold_placement_pct = {placement:.4g}")
    print(f"energy_pj_per_bit = {power / (2 / UI) * 1e12:.4g}")
    print(f"boost_code = {setting.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"sample_at_ps = {setting.sample_at * 1e12:.4g}")
    print(f"sampling_delay_ps = {setting.delay * 1e12:.4g}")
    print(f"undecided = {compared.undecided}")
    print(f"input_dc_mv = {input_dc * 1e3:.4g}")
    print(f"power_mw = {power * 1e3:.4g}")
    print(f"common_mode_mv = {setting.common_mode * 1e3:.4g}")
    print(f"best_eye_height_mv = {best.height * 1e3:.4g}")
    print(f"best_eye_width_ui = {best.width_ui:.4g}")
    print(f"best_common_height_mv = {best.common_height * 1e3:.4g}")
    print(f"best_common_offset_ps = {best.common_centre * UI * 1e12:.4g}")
    print(f"tune_code = {trim}")
    print(f"cpu_s = {spice.cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, offset.OffsetError, capture.CaptureError, eye.EyeError, logic.LogicError,
            TrainingError, tables.TableError, stateye.StatisticalEyeError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
