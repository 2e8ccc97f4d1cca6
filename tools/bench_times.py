"""Prints the time that each ngspice run under a signoff folder reports as its total elapsed time."""

import pathlib
import re
import sys

PATTERN = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


def main(folder):
    root = pathlib.Path(folder)
    # ngspice runs are the folders that hold a deck; other run.log files are signoff's own.
    # Command benches run their own decks, each NAME.sp with its NAME.log beside command.log.
    logs = sorted(log for log in root.rglob("run.log") if (log.parent / "run.sp").is_file())
    logs += sorted(
        log
        for command in root.rglob("command.log")
        for log in command.parent.glob("*.log")
        if log.name != "command.log" and log.with_suffix(".sp").is_file()
    )
    if not logs:
        print(f"bench-times: no run.log under {root}", file=sys.stderr)
        return 1
    total = 0.0
    missing = 0
    for log in logs:
        found = PATTERN.findall(log.read_text(errors="replace"))
        name = str(log.parent.relative_to(root))
        if log.name != "run.log":
            name += f"/{log.stem}"
        if not found:
            print(f"{name:50s} no time reported")
            missing += 1
            continue
        seconds = sum(float(value) for value in found)
        total += seconds
        print(f"{name:50s} {seconds:8.1f} s")
    label = "all runs, one thread each"
    print(f"{label:50s} {total / 60:8.1f} min")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/npath_rx"))
