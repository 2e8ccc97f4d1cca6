"""The NIC's share of gain and rejection: rx_1g again with Cs left out of nic_core.

Without Cs the pair's sources are fed by the tails alone, so the NIC keeps its bias and its
CM loop but synthesizes no negative RC. The product netlist is not touched: the edit is made
to a copy of the cells that the last rx_1g run at the given corner used.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ["--lo", "1e9", "--offsets", "5e6,40e6", "--emf", "6.325e-3",
        "--start", "150e-9", "--stop", "350e-9", "--nodes", "nodes.txt"]


def source_run(corner):
    # the drawn core is extracted flat, so only a run on the schematic core has a nic_core to edit
    for config in ("npath_rx", "npath_rx.sim.rx_1g"):
        folder = ROOT / "build" / "signoff" / config / "spec" / "rx_1g" / corner
        cells = folder / "cells.spice"
        if (folder / "rx.txt").is_file() and cells.is_file() and ".subckt nic_core" in cells.read_text().lower():
            return folder
    sys.exit(f"nic_share: no rx_1g run on the schematic core at {corner}; run "
             f"'signoff sim signoff/npath_rx.toml rx_1g --corner {corner} --schematic' first")


def figures(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "meas.figures", "rx", *POST],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    if result.returncode:
        sys.exit(f"nic_share: figures failed in {folder}: {result.stderr.strip()}")
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    original = source_run(args.corner)
    variant = ROOT / "build" / "nic_share" / args.corner
    shutil.rmtree(variant, ignore_errors=True)
    variant.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(original / name, variant / name)

    # CS LEFT OUT OF EVERY COPY OF NIC_CORE
    cells = (variant / "cells.spice").read_text()
    pattern = re.compile(r"(\.subckt nic_core .*?\.ends)", re.S | re.I)
    blocks = pattern.findall(cells)
    if not blocks:
        sys.exit("nic_share: no nic_core in the cells of that run")
    for block in blocks:
        edited, count = re.subn(r"^XCS .*\n", "", block, flags=re.M | re.I)
        if count != 1:
            sys.exit("nic_share: nic_core does not hold exactly one Cs instance")
        cells = cells.replace(block, edited)
    (variant / "cells.spice").write_text(cells)

    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", variant)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(variant / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=variant, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        sys.exit(f"nic_share: ngspice failed, see {variant / 'run.log'}")

    with_nic = figures(original)
    without_nic = figures(variant)
    print(f"corner {args.corner}, schematic: rx_1g with and without the synthesized negative RC")
    print(f"{'figure':20s} {'with NIC':>10s} {'without':>10s} {'NIC share':>10s}")
    for name in ("gain_db", "node_gain_db", "rejection_db", "node_rejection_db", "s11_db"):
        a, b = float(with_nic[name]), float(without_nic[name])
        print(f"{name:20s} {a:10.2f} {b:10.2f} {a - b:10.2f}")


if __name__ == "__main__":
    main()
