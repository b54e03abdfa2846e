"""rx_logic through the kit's stock OpenROAD flow: routed slack at both corners, derate, violations, cells and area;
with --floorplan, the derate of the floorplan's database alone."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model.spice import ROOT, cpu_seconds

CORNERS = ("slow", "fast")
RESULTS = Path("reports") / "asap7" / "rx_logic" / "base"
LOGS = Path("logs") / "asap7" / "rx_logic" / "base"
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


class FlowError(RuntimeError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def _read(text):
    slack, derate, found = {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("slack", "derate") and len(words) == 4:
            table = slack if words[0] == "slack" else derate
            table[(words[1], words[2])] = _number(words[3], " ".join(words[:3]))
        elif words[0] in ("cells", "area_um2") and len(words) == 2:
            found[words[0]] = _number(words[1], words[0])
        else:
            raise FlowError(f"unreadable line in the flow's figures: {line!r}")
    return slack, derate, found


def _missing_derates(derate):
    return [f"derate {delay} {corner}" for delay in ("max", "min") for corner in CORNERS if (delay, corner) not in derate]


def figures(text):
    """The bench's figures from the report that flow/report.tcl writes; every line it writes must be there."""
    slack, derate, found = _read(text)
    wanted = [(check, corner) for check in ("setup", "hold") for corner in CORNERS]
    missing = [f"slack {check} {corner}" for check, corner in wanted if (check, corner) not in slack]
    missing += _missing_derates(derate)
    missing += [name for name in ("cells", "area_um2") if name not in found]
    if missing:
        raise FlowError(f"the flow's figures lack {', '.join(missing)}")
    result = {
        "setup_slack_ps": min(slack[("setup", corner)] for corner in CORNERS),
        "hold_slack_ps": min(slack[("hold", corner)] for corner in CORNERS),
        "derate_pct": min(derate.values()),
        "cells": found["cells"],
        "area_um2": found["area_um2"],
    }
    for check in ("setup", "hold"):
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ps"] = slack[(check, corner)]
    return result


def floorplan_figures(text):
    """Derate and cells from the report that flow/floorplan.tcl writes; every line it writes must be there."""
    slack, derate, found = _read(text)
    if slack or "area_um2" in found:
        raise FlowError("the floorplan's figures hold slack or area, which the routed report gives")
    missing = _missing_derates(derate) + (["cells"] if "cells" not in found else [])
    if missing:
        raise FlowError(f"the floorplan's figures lack {', '.join(missing)}")
    return {"derate_pct": min(derate.values()), "cells": found["cells"]}


def violations(log):
    """Violations that the detailed router left, from the last count in its log."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    return int(counts[-1])


def _run_flow(work, stage):
    with open(work.parent / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow" / "flow.sh"), str(work), stage], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow script exited with {done.returncode}; see {work.parent / 'flow.log'}")


def _print(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--floorplan", action="store_true", help="run synthesis and floorplan only")
    arguments = parser.parse_args(argv)
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("not run by signoff: SIGNOFF_DIR unset; use 'signoff sim signoff/pam4rx.toml flow'")
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"

    if arguments.floorplan:
        _run_flow(work, "floorplan")
        report = work / RESULTS / "rx_logic_floorplan.txt"
        if not report.is_file():
            raise FlowError(f"the flow left no {report.name}; see {work / LOGS / '2_5_derate.log'}")
        found = floorplan_figures(report.read_text())
        found["cpu_s"] = cpu_seconds()
        _print(found)
        return

    _run_flow(work, "finish")
    report, route = work / RESULTS / "rx_logic_figures.txt", work / LOGS / "5_2_route.log"
    for path in (report, route):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    found = figures(report.read_text())
    found["route_violations"] = violations(route.read_text(errors="replace"))
    found["cpu_s"] = cpu_seconds()
    _print(found)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
