"""Gain drop with a blocker: the clean and the blocked receiver as two ngspice runs side by side."""

import argparse
import os
import sys

from meas import MeasError, run_command
from meas.decks import ROOT, Decks
from meas.figures import desense, desense_arguments

BLOCKER_EMF = 0.2518  # -8 dBm available from the 50 Ohm port


def both(args):
    decks = Decks(os.environ.get("SIGNOFF_DIR", "."), ROOT / "benches")
    runs = [
        decks.start("clean", "desense", BLOCKER=0, RECORD="clean.txt"),
        decks.start("blocked", "desense", BLOCKER=BLOCKER_EMF, RECORD="blocked.txt"),
    ]
    # both runs are waited for before a failure of either is reported
    failures = []
    for run in runs:
        try:
            decks.finish(run)
        except MeasError as error:
            failures.append(error)
    if failures:
        raise failures[0]
    desense(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.desense")
    desense_arguments(parser)
    parser.set_defaults(run=both)
    return run_command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
