"""Writes the transistor points of the blocker curves from a run of sweeps/desense_point.toml."""

import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas import MeasError  # noqa: E402
from meas.model import crossing  # noqa: E402

REFERENCE_DBM = -60.0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("record", help="CSV record to write")
    parser.add_argument("--label", required=True, help="the run, for the record's header")
    args = parser.parse_args(argv)

    gains = {}
    with open(args.values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "gain_blocked":
                continue
            corner, _, setting = row["where"].partition(" blocker_dbm=")
            if corner != "tt" or not setting:
                raise MeasError(f"{args.values}: unexpected place {row['where']}")
            gains[float(setting)] = float(row["value"])
    if REFERENCE_DBM not in gains or len(gains) < 3:
        raise MeasError(f"{args.values}: the reference at {REFERENCE_DBM:g} dBm or the blocked runs are missing")

    reference = gains.pop(REFERENCE_DBM)
    powers = sorted(gains)
    drops = [reference - gains[power] for power in powers]
    point = crossing(powers, drops, 1.0)
    with open(args.record, "w") as handle:
        handle.write(f"# {args.label}, corner tt, blocker at LO + 40 MHz, 1 dB point {point:.2f} dBm\n")
        handle.write("blocker_dbm,gain_drop_db\n")
        for power, drop in zip(powers, drops):
            handle.write(f"{power:g},{drop:.6g}\n")
    print(f"desense_1db_dbm = {point:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasError as error:
        print(f"desense_point: {error}", file=sys.stderr)
        sys.exit(1)
