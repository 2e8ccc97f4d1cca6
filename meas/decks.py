"""Decks that a command bench renders and runs with ngspice in its signoff run folder."""

import os
import pathlib
import re
import subprocess

import numpy as np

from meas import MeasError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def render(name, text, tokens):
    """A deck with every $NAME token replaced by its value."""
    missing = set()

    def value(match):
        if match.group(1) not in tokens:
            missing.add(match.group(1))
            return match.group(0)
        return str(tokens[match.group(1)])

    text = re.sub(r"\$([A-Z][A-Z_0-9]*)", value, text)
    if missing:
        raise MeasError(f"{name}: no value for {', '.join(sorted(missing))}")
    return text


class Decks:
    """Templates of one folder, rendered with the corner's header and netlist and run in folder."""

    def __init__(self, folder, templates):
        self.folder = pathlib.Path(folder)
        self.templates = pathlib.Path(templates)
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        for name, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if not path or not os.path.isfile(path):
                raise MeasError(f"{name} names no file")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(self.vdd):
            raise MeasError("SIGNOFF_VDD is not set")

    def start(self, name, template=None, **tokens):
        """Writes NAME.sp from the template (NAME.sp unless given) and starts ngspice on it."""
        tokens = {
            "SIGNOFF_HEADER": self.header,
            "SIGNOFF_NETLIST": self.netlist,
            "ROOT": str(ROOT),
            "VDD": f"{self.vdd:g}",
            "OPFILE": f"{name}_op.txt",
            **tokens,
        }
        source = self.templates / f"{template or name}.sp"
        text = render(f"{name}.sp", source.read_text(), tokens)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        with open(self.folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        return name, text, process

    def finish(self, started):
        """Waits for a run that start() began; a run that ngspice stopped raises."""
        name, text, process = started
        code = process.wait()
        if code != 0:
            raise MeasError(f"ngspice stopped on {name}.sp with code {code}")
        return text

    def run(self, name, template=None, **tokens):
        return self.finish(self.start(name, template, **tokens))

    def record(self, name):
        return str(self.folder / name)
