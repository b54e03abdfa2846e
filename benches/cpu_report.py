"""CPU seconds that every bench of a signoff run printed, with the sum and its share on a two-core machine."""

import sys
from pathlib import Path

from model.spice import values


def collect(folder):
    """{(run, bench, corner): seconds or None} for every command log under a signoff run's folder."""
    found = {}
    for log in sorted(Path(folder).rglob("command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        run = "/".join(log.relative_to(folder).parts[:-4]) or "spec"
        found[(run, bench, corner)] = values(log.read_text(errors="replace")).get("cpu_s")
    return found


def report(found):
    lines = [f"cpu: {run} {bench} {corner}: " + ("no cpu_s printed" if seconds is None else f"{seconds:.0f} s")
             for (run, bench, corner), seconds in found.items()]
    total = sum(seconds for seconds in found.values() if seconds is not None)
    missing = sum(seconds is None for seconds in found.values())
    lines.append(f"cpu: {len(found)} bench runs, {total:.0f} CPU s in all, {total / 2:.0f} s on two cores"
                 + (f"; {missing} printed no cpu_s" if missing else ""))
    return lines


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/pam4rx")
    found = collect(folder)
    if not found:
        print(f"cpu: no command log under {folder}")
        return 1
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
