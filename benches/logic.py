"""rx_logic's self-checking bench around the front-end model, and the lane's calls to train it and replay words."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from model.spice import ROOT, cpu_seconds

BINARY = ROOT / "build" / "logic" / "obj" / "Vtb_logic"
CASES = ROOT / "tests" / "cases" / "logic"
MODEL_TABLE = ROOT / "tests" / "cases" / "frontend_tt.tab"
RESET_BENCH = ROOT / "tb" / "tb_reset.sv"
SEED = 1
SECONDS = 600
CODES = 8
SLICERS = 12
LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
CAUSES = ("NONE", "CAL_RANGE", "NO_LOCK", "NO_EDGE", "VERIFY", "TIMEOUT", "TUNE_RANGE")
TUNE_LOW, TUNE_HIGH = -256, 255
TABLE_VARIABLE = "PAM4RX_FRONTEND_TABLE"
TUNE_SWING = 4.5
PHASE_REACH = 8


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Training:
    status: str
    cause: str
    none_eligible: bool
    boost: int
    phase: int
    tune: int
    codes: tuple
    thresholds: tuple
    trims: tuple
    margins: tuple
    widths: tuple
    eligible: tuple
    locked: tuple
    cycles: int
    train_us: float

    @property
    def done(self):
        return self.status == "done"


@dataclass(frozen=True)
class Replay:
    levels: tuple
    errors: tuple
    locked: tuple
    slicer_errors: tuple


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError("no SystemVerilog in rtl/")
    return sources


def build():
    """The Verilator bench, through make, which rebuilds it only when a source has changed."""
    missing = [tool for tool in ("make", "verilator") if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"not installed: {', '.join(missing)}")
    try:
        done = subprocess.run(["make", "-s", str(BINARY.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True,
                              timeout=SECONDS)
    except FileNotFoundError as error:
        raise LogicError(f"cannot build the logic bench: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"the logic bench's build ran past {SECONDS} s") from None
    if done.returncode != 0 or not BINARY.is_file():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise LogicError(f"the logic bench did not build:\n{tail}")
    return BINARY


def simulate(arguments, folder, name, seconds=SECONDS):
    """One run of the Verilator bench: its exit code and output, which is also left in folder/name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run([str(build()), *arguments], cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: the simulation ran past {seconds} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    return done.returncode, text


def passed(text, name):
    """A case passes only on its own pass line, with no fail line and no fatal error beside it."""
    if re.search(rf"^case {re.escape(name)} fail\b", text, re.M) or re.search(r"%(Fatal|Error)", text):
        return False
    return len(re.findall(rf"^case {re.escape(name)} pass$", text, re.M)) == 1


def integers(fields, count, what):
    if len(fields) != count:
        raise LogicError(f"{what}: {count} values expected, {len(fields)} found")
    try:
        return tuple(int(field) for field in fields)
    except ValueError:
        raise LogicError(f"{what}: not whole numbers: {' '.join(fields)}") from None


def parse_training(text):
    """A Training from the bench's result lines; every line must be there exactly once and well formed."""
    lines = {}
    trims = {}
    margins = {}
    widths = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "result":
            continue
        key = fields[1]
        if key in ("trims", "margin", "width"):
            if len(fields) < 3:
                raise LogicError(f"garbled result line: {line}")
            table = {"trims": trims, "margin": margins, "width": widths}[key]
            code = integers(fields[2:3], 1, line)[0]
            if code in table or not 0 <= code < CODES:
                raise LogicError(f"result {key} for code {code} repeated or out of range")
            table[code] = fields[3:]
            continue
        if key in lines:
            raise LogicError(f"result {key} given twice")
        lines[key] = fields[2:]
    wanted = ("status", "cause", "none_eligible", "boost", "phase", "tune", "codes", "thresholds", "cycles", "train_us")
    missing = [key for key in wanted if key not in lines]
    if missing or len(trims) != CODES or len(margins) != CODES or len(widths) != CODES:
        raise LogicError(f"training result incomplete: missing {missing}, trims for {sorted(trims)}, margins for "
                         f"{sorted(margins)}, widths for {sorted(widths)}")
    status = lines["status"]
    cause = lines["cause"]
    if status not in (["done"], ["fail"]) or len(cause) != 1 or cause[0] not in CAUSES:
        raise LogicError(f"garbled status {status} or cause {cause}")
    if (status == ["done"]) != (cause == ["NONE"]):
        raise LogicError(f"status {status[0]} with cause {cause[0]}")
    try:
        train_us = float(lines["train_us"][0]) if len(lines["train_us"]) == 1 else None
    except ValueError:
        train_us = None
    if train_us is None or not train_us > 0:
        raise LogicError(f"garbled train_us {lines['train_us']}")
    none_eligible = integers(lines["none_eligible"], 1, "none_eligible")[0]
    boost = integers(lines["boost"], 1, "boost")[0]
    phase = integers(lines["phase"], 1, "phase")[0]
    tune = integers(lines["tune"], 1, "tune")[0]
    codes = integers(lines["codes"], SLICERS, "codes")
    thresholds = integers(lines["thresholds"], SLICERS, "thresholds")
    per_code = [integers(margins[code], 3, f"margin of code {code}") for code in range(CODES)]
    steps = tuple(integers(widths[code], 1, f"width of code {code}")[0] for code in range(CODES))
    if (none_eligible not in (0, 1) or not 0 <= boost < CODES or not -8 <= phase <= 8
            or not TUNE_LOW <= tune <= TUNE_HIGH):
        raise LogicError(f"out of range: none_eligible {none_eligible}, boost {boost}, phase {phase}, tune {tune}")
    if any(not -256 <= value <= 255 for value in codes) or any(flag not in (0, 1) for row in per_code for flag in row[1:]):
        raise LogicError("a code or flag out of range")
    if any(not 0 <= value <= 2 * PHASE_REACH for value in steps):
        raise LogicError(f"a width out of the phase range: {list(steps)}")
    return Training(status=status[0], cause=cause[0], none_eligible=bool(none_eligible), boost=boost, phase=phase,
                    tune=tune, codes=codes, thresholds=thresholds,
                    trims=tuple(integers(trims[code], SLICERS, f"trims of code {code}") for code in range(CODES)),
                    margins=tuple(row[0] for row in per_code), widths=steps,
                    eligible=tuple(bool(row[1]) for row in per_code), locked=tuple(bool(row[2]) for row in per_code),
                    cycles=integers(lines["cycles"], 1, "cycles")[0], train_us=train_us)


def train(table_path, folder, seed=SEED):
    """rx_logic trained on one corner's front-end table, with the model's noise drawn from `seed`."""
    table_path = Path(table_path).resolve()
    code, text = simulate([f"+case=train", f"+table={table_path}", f"+seed={int(seed)}"], folder, "train")
    if code != 0 or not passed(text, "train"):
        error = re.search(r"^frontend error .*$", text, re.M)
        raise LogicError(error[0] if error else f"training did not finish; see {Path(folder) / 'train.log'}")
    return parse_training(text)


def parse_replay(text, words):
    """Per-symbol levels, error flags and lock from the replay lines of `words` captured words."""
    outputs = {}
    for line in text.splitlines():
        if not line.startswith("replay "):
            continue
        fields = line.split()
        if fields[1] == "words":
            continue
        if len(fields) != 6 or not re.fullmatch(r"\d+", fields[1]) or fields[5] not in ("0", "1"):
            raise LogicError(f"garbled replay line: {line}")
        try:
            index, data, errors, slicers = int(fields[1]), int(fields[2], 16), int(fields[3], 16), int(fields[4], 16)
        except ValueError:
            raise LogicError(f"garbled replay line: {line}") from None
        if index in outputs or data >> 32 or errors >> 16 or slicers >> 12:
            raise LogicError(f"replay output {index} repeated or too wide")
        outputs[index] = (data, errors, slicers, fields[5] == "1")
    pairs = (words + 1) // 2
    if sorted(outputs) != list(range(pairs)):
        raise LogicError(f"replay gave outputs {len(outputs)} of {pairs}")
    levels, flags, locked = [], [], []
    for index in range(pairs):
        data, errors, _, lock = outputs[index]
        for symbol in range(16):
            levels.append(LEVELS[(data >> (31 - 2 * symbol) & 1, data >> (30 - 2 * symbol) & 1)])
            flags.append(bool(errors >> (15 - symbol) & 1))
            locked.append(lock)
    count = 8 * words
    return Replay(tuple(levels[:count]), tuple(flags[:count]), tuple(locked[:count]),
                  tuple(outputs[index][2] for index in range(pairs)))


def replay(words, folder):
    """rx_logic's own decoder and PRBS7 checker over captured d2g words.

    Each word is a 24-bit int, bit S being d2g[S], one word a ck1g edge in capture order. Word 0 is taken at a
    falling edge, so it holds the earlier eight symbols of the first 16. The checker starts from reset and locks on
    the words themselves. Symbol i of the result is the i-th symbol carried by the words, and its error flag means
    something only where it is locked. slicer_errors holds, for each pair of words, bit S set where slicer S
    disagreed with the expected thermometer bit.
    """
    words = [int(word) for word in words]
    if not words or any(not 0 <= word < 1 << 24 for word in words):
        raise LogicError("replay needs at least one word of 24 bits")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "replay_words.hex"
    path.write_text("".join(f"{word:06x}\n" for word in words))
    code, text = simulate(["+case=replay", f"+words={path.resolve()}"], folder, "replay")
    if code != 0 or not passed(text, "replay"):
        raise LogicError(f"replay failed; see {folder / 'replay.log'}")
    return parse_replay(text, len(words))


def prbs(cycles, folder):
    """The words of rx_logic's prbs7_gen from its reset seed, 32 bits a cycle, the first bit at bit 31."""
    code, text = simulate(["+case=prbs", f"+cycles={int(cycles)}"], folder, "prbs")
    words = [int(match, 16) for match in re.findall(r"^prbs ([0-9a-f]{8})$", text, re.M)]
    if code != 0 or not passed(text, "prbs") or len(words) != cycles:
        raise LogicError(f"prbs gave {len(words)} words of {cycles}")
    return words


def reset_unknowns(folder, sources=None):
    """Output bits of rx_logic that are X or Z at any sample from reset assertion to after release, in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [RESET_BENCH, *(sources if sources is not None else rtl_sources())]
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"not installed: {', '.join(missing)}")
    compiled = folder / "reset.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, sources)], capture_output=True,
                              text=True, timeout=SECONDS)
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "sorry:" not in line]
        if done.returncode != 0:
            raise LogicError("iverilog did not compile the reset test:\n" + "\n".join(errors[-10:]))
        done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError as error:
        raise LogicError(f"Icarus is missing: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"the reset test ran past {SECONDS} s") from None
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise LogicError("the reset test printed no count of unknowns")
    return int(found[0])


def narrow_code():
    lines = [line for line in (CASES / "narrow.code").read_text().splitlines() if not line.startswith("#")]
    if len(lines) != 1 or not re.fullmatch(r"[0-7]", lines[0].strip()):
        raise LogicError("tests/cases/logic/narrow.code holds no code")
    return int(lines[0])


def fallback_codes():
    """The tall and the wide code of the fallback cases, tall first."""
    lines = [line for line in (CASES / "fallback.code").read_text().splitlines() if not line.startswith("#")]
    if len(lines) != 1 or not re.fullmatch(r"[0-7] [0-7]", lines[0].strip()):
        raise LogicError("tests/cases/logic/fallback.code holds no pair of codes")
    tall, wide = (int(field) for field in lines[0].split())
    return tall, wide


def model_table():
    """The model's typical table, or the one that PAM4RX_FRONTEND_TABLE names."""
    named = os.environ.get(TABLE_VARIABLE)
    return Path(named).resolve() if named else MODEL_TABLE


def cases(folder, table=MODEL_TABLE):
    """Name, plusargs and the table error expected (None for a case that must pass on its own).

    Training and retraining run on the model's typical table; the cases that need a particular front end run on
    tables derived from the synthetic base, which has eligible codes.
    """
    base = CASES / "base.tbl"
    tall, wide = fallback_codes()
    return [
        ("registers", [], None),
        ("normal", [f"+table={table}", f"+trace={Path(folder).resolve() / 'training.csv'}"], None),
        ("retrain", [f"+table={table}"], None),
        ("busy_writes", [f"+table={table}"], None),
        ("cal_range", [f"+table={CASES / 'cal_range.tbl'}"], None),
        ("cal_headroom", [f"+table={CASES / 'cal_headroom.tbl'}"], None),
        ("no_lock", [f"+table={base}"], None),
        ("no_edge", [f"+table={CASES / 'no_edge.tbl'}"], None),
        ("timeout", [f"+table={base}", "+timeout=100", "+timeout_at=1"], None),
        ("tune_timeout", [f"+table={base}", "+timeout=100"], None),
        ("tune_range", [f"+table={CASES / 'tune_range.tbl'}"], None),
        ("tune_alternating", [f"+table={base}", f"+tune_swing={TUNE_SWING}"], None),
        ("narrow", [f"+table={CASES / 'narrow.tbl'}", f"+narrow={narrow_code()}"], None),
        ("none_eligible", [f"+table={CASES / 'none_eligible.tbl'}"], None),
        ("fallback_tall_first", [f"+table={CASES / 'fallback_tall_first.tbl'}", f"+tall={tall}", f"+wide={wide}"],
         None),
        ("fallback_wide_first", [f"+table={CASES / 'fallback_wide_first.tbl'}", f"+tall={wide}", f"+wide={tall}"],
         None),
        ("skewed", [f"+table={CASES / 'skewed.tbl'}"], None),
        ("table_missing", [f"+table={CASES / 'missing.tbl'}"], "TABLE_MISSING"),
        ("table_short", [f"+table={CASES / 'short.tbl'}"], "TABLE_SHORT"),
        ("table_order", [f"+table={CASES / 'order.tbl'}"], "TABLE_ORDER"),
        ("table_nonfinite", [f"+table={CASES / 'nonfinite.tbl'}"], "TABLE_VALUE"),
        ("table_tune_null_missing", [f"+table={CASES / 'tune_null_missing.tbl'}"], "TABLE_ORDER"),
        ("table_tune_null_nonfinite", [f"+table={CASES / 'tune_null_nonfinite.tbl'}"], "TABLE_VALUE"),
    ]


def run_case(name, arguments, table_error, folder):
    """True when the case met its own checks, or, for a broken table, ended with exactly its named error."""
    if table_error is None:
        code, text = simulate([f"+case={name}", f"+seed={SEED}", *arguments], folder, name)
        return code == 0 and passed(text, name), text
    code, text = simulate(["+case=table", *arguments], folder, name)
    errors = re.findall(r"^frontend error (\w+):", text, re.M)
    return code != 0 and errors == [table_error] and "case table pass" not in text, text


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder; signoff gives SIGNOFF_DIR")
    parser.add_argument("--table", type=Path, default=model_table(),
                        help=f"the typical table for the normal and retrain cases; {TABLE_VARIABLE} gives it too")
    options = parser.parse_args(arguments)
    if options.folder is None:
        raise LogicError("no run folder: run it through signoff sim or give --folder")
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = options.table.resolve()
    if table != MODEL_TABLE:
        print(f"logic: the normal and retrain cases run on {table}, not on the kept typical table", file=sys.stderr)

    failures = 0
    count = 0
    broken = 0
    train_us = None
    normal = {}
    tune_mean = None
    for name, plusargs, table_error in cases(folder, table):
        count += 1
        try:
            good, text = run_case(name, plusargs, table_error, folder)
        except LogicError as error:
            print(f"logic: case {name} could not run: {error}", file=sys.stderr)
            good, text = False, ""
            broken += 1
        if name == "normal":
            counts = ("eligible_codes", "applied_code", "tune_trim")
            found = {key: re.findall(rf"^{key} = (-?[\d.]+)$", text, re.M) for key in ("train_us", *counts)}
            if good and all(len(values) == 1 for values in found.values()):
                train_us = float(found["train_us"][0])
                normal = {key: int(found[key][0]) for key in counts}
        if name == "tune_alternating":
            found = re.findall(r"^tune_mean = (-?\d+)$", text, re.M)
            if good and len(found) == 1:
                tune_mean = int(found[0])
        failures += not good
        print(f"logic: case {name} {'passed' if good else 'FAILED'}", file=sys.stderr)

    count += 1
    try:
        unknowns = reset_unknowns(folder / "reset")
    except LogicError as error:
        print(f"logic: reset test could not run: {error}", file=sys.stderr)
        unknowns = None
        broken += 1
    failures += unknowns != 0

    print(f"failures = {failures}")
    print(f"cases = {count}")
    if train_us is not None:
        print(f"train_us = {train_us:.4g}")
    for key, value in normal.items():
        print(f"{key} = {value}")
    if tune_mean is not None:
        print(f"tune_mean = {tune_mean}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.4g}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
