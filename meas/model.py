"""Block runs, parameter fits and runs of the real-number receiver model under Verilator.

Each subcommand simulates the blocks at the corner that signoff gives (SIGNOFF_HEADER,
SIGNOFF_NETLIST), fits the model's parameters and runs the model; nothing is cached.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from meas import MeasError, fits, run_command
from meas.decks import ROOT, Decks
from meas.figures import emit
from meas.tones import gain_db, phasors, s11_db
from meas.waves import read_complex, read_wrdata

DECKS = ROOT / "benches" / "model"
BINARY = pathlib.Path("build/model/npath_rx_tb")
R_SOURCE = 50.0
WANTED_EMF = 6.325e-3  # -40 dBm available
WINDOW_S = 200e-9
VBB_WINDOW = (0.198, 0.242)


def emf_of_dbm(power_dbm):
    """EMF amplitude of a 50 Ohm source with this available power."""
    return np.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (power_dbm / 10))


def dbm_of_available(amplitude):
    """Power in dBm of a tone of this amplitude across a matched 50 Ohm load."""
    if not amplitude > 0:
        raise MeasError(f"amplitude {amplitude} has no power in dBm")
    return 10 * np.log10(amplitude**2 / (2 * R_SOURCE) / 1e-3)


def intercept_dbm(power_dbm, product_dbm):
    """Third-order intercept from the input power of each tone and the input-referred product."""
    return power_dbm + (power_dbm - product_dbm) / 2


SIGNALS = ("out_i", "out_q", "rfin", "node_i", "node_q")


def parse_bins(text, count):
    """Phasors that the model testbench prints, one line per bin."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "bin":
            continue
        if len(words) != 3 + 3 * len(SIGNALS) or words[3::3] != list(SIGNALS):
            raise MeasError(f"unreadable line {line}")
        try:
            index = int(words[1])
            numbers = [float(words[k]) for k in range(4, len(words)) if (k - 4) % 3 != 2]
        except ValueError:
            raise MeasError(f"unreadable line {line}") from None
        if not np.all(np.isfinite(numbers)):
            raise MeasError(f"non-finite phasor at bin {index}")
        found[index] = {name: numbers[2 * k] + 1j * numbers[2 * k + 1] for k, name in enumerate(SIGNALS)}
    if sorted(found) != list(range(count)):
        raise MeasError(f"bins {sorted(found)} printed, {count} expected")
    return [found[k] for k in range(count)]


class Blocks(Decks):
    """Decks of benches/model, each run waits for ngspice and checks that the bias started."""

    def __init__(self, folder):
        super().__init__(folder, DECKS)
        text = pathlib.Path(self.netlist).read_text()
        if "xnici_xcore_s1" in text:
            self.pair = ("xcore.xnici_xcore_s1", "xcore.xnici_xcore_s2")
        elif re.search(r"^\.subckt nic_core ", text, re.M | re.I):
            self.pair = ("xcore.xnici.xcore.s1", "xcore.xnici.xcore.s2")
        else:
            raise MeasError("the netlist holds neither the extracted nor the schematic core")

    def run(self, name, template=None, **tokens):
        text = super().run(name, template, **tokens)
        if f"{name}_op.txt" in text:
            op = read_wrdata(str(self.folder / f"{name}_op.txt"), ["vbb", "vocm"])
            vbb = op["vbb"][1][-1]
            if not VBB_WINDOW[0] <= vbb <= VBB_WINDOW[1]:
                raise MeasError(f"{name}.sp: VBB is {vbb:.4g} V at the operating point, the bias did not start")
        return self.folder


def characterize(blocks, f_lo, steps):
    """Model parameters at this corner, and the LO gate waveforms on the model's time grid."""
    p = {"r_source": R_SOURCE}

    # TIA
    blocks.run("tia_ac")
    ac = read_complex(blocks.record("tia_ac.txt"), ["out", "ip", "in", "fb"])
    f, response = ac["out"]
    p["tia_rf"], p["tia_cf"] = fits.parallel_rc(f, -ac["fb"][1], 1e3, 10e6)
    d, residues, poles, rms = fits.partial_fractions(f, response, 2, 1e3, 3e9)
    if rms > 0.05:
        raise MeasError(f"TIA response fits to {100 * rms:.1f}% only")
    p["tia_d"] = d
    p["tia_r1"], p["tia_r2"] = residues
    p["tia_w1"], p["tia_w2"] = poles
    # the OTA's own input capacitance, beyond what R_F and C_F carry
    feedback = (1 + response) * (1 / p["tia_rf"] + 2j * np.pi * f * p["tia_cf"])
    c_in = fits.capacitance(f, -ac["ip"][1] / 0.5 - feedback, 10e6)

    blocks.run("tia_pair")
    sweep = read_wrdata(blocks.record("tia_pair.txt"), ["hold"])
    v, hold = sweep["hold"]
    g1, g3 = fits.odd_cubic(v, -2 * hold, 0.1)
    p["tia_k3"] = g3 / g1

    blocks.run("tia_swing")
    sweep = read_wrdata(blocks.record("tia_swing.txt"), ["out"])
    control, out = sweep["out"]
    p["tia_vsat"] = output_swing(control * 1e-3, out, 2 * p["tia_rf"])

    # CORE
    blocks.run("core_ac")
    ac = read_complex(blocks.record("core_ac.txt"), ["p", "n", "rf", "pad", "ac"])
    f = ac["p"][0]
    g_a, c_a, c_n, r_n = fits.node_admittance(f, -ac["p"][1] / 0.5)
    p["c_rf"] = fits.capacitance(f, -ac["rf"][1], f_lo)
    p["c_ac"] = fits.capacitance(f, -ac["ac"][1], f_lo)
    p["c_pad"] = fits.capacitance(f, -ac["pad"][1], f_lo) - p["c_ac"]
    if p["c_pad"] <= 0:
        raise MeasError("the input coupling shows no pad capacitance")
    p["g_node"] = g_a

    # each node's capacitance with both nodes of the pair in phase, which C_d does not carry
    cm = read_complex(blocks.record("core_cm.txt"), ["p", "n"])
    p["c_cm"] = fits.capacitance(cm["p"][0], -cm["p"][1] / 0.5, f_lo)
    p["c_d"] = (c_a + c_in - p["c_cm"]) / 2
    if p["c_d"] <= 0:
        raise MeasError(f"the pair shows no differential capacitance ({c_a + c_in:.3g} F against {p['c_cm']:.3g} F in common mode)")

    blocks.run("nic_pair", PAIR_S1=blocks.pair[0], PAIR_S2=blocks.pair[1])
    sweep = read_wrdata(blocks.record("nic_pair.txt"), ["short"])
    v, short = sweep["short"]
    g1, g3 = fits.odd_cubic(v, -2 * short, 0.1)
    p["nic_gm"] = g1
    p["nic_k3"] = g3 / g1
    p["nic_cs"] = c_n / 2
    p["nic_rz"] = 2 * (r_n - 1 / g1)
    if p["nic_rz"] <= 0:
        raise MeasError(f"R_n {r_n:.4g} Ohm is below the pair's 1/g_m {1 / g1:.4g} Ohm")

    blocks.run("switch_dc")
    gate = read_wrdata(blocks.record("switch_gate.txt"), ["i"])
    v_g, current = gate["i"]
    p["sw_slope"], p["sw_vt"], p["sw_vs"] = fits.switch_conduction(v_g, -current / 1e-3)
    on = read_wrdata(blocks.record("switch_on.txt"), ["i"])
    v, current = on["i"]
    p["sw_c3"] = fits.switch_cubic(v, -current, p["sw_slope"], p["sw_vt"], p["sw_vs"], blocks.vdd)

    # LO
    period = 1 / f_lo
    # the divider starts from a set state, so six periods settle the drivers and their supply
    blocks.run("lo_tran", FLO=f"{f_lo:g}", STEP=f"{period / 250:g}", STOP=f"{7 * period:g}")
    phases = read_wrdata(blocks.record("lo_tran.txt"), ["lo0", "lo90", "lo180", "lo270"])
    t = phases["lo0"][0]
    grid = 6 * period + period * np.arange(steps) / steps
    table = np.column_stack([np.interp(grid, t, phases[name][1]) for name in ("lo0", "lo90", "lo180", "lo270")])
    high = table > 0.5 * blocks.vdd
    if not np.all(high.sum(axis=0) > 0) or np.any(high.sum(axis=1) > 1):
        raise MeasError("the LO phases are not four non-overlapping pulses")
    return p, table


def output_swing(current, out, transresistance):
    """Swing limit V of out = V tanh(R i / V), fitted where out still rises with current."""
    peak = np.argmax(out)
    rising = (current >= 0) & (current <= current[peak])
    if np.count_nonzero(rising) < 10:
        raise MeasError("the output swing sweep has too few rising points")
    linear = transresistance * current[rising]
    best = None
    for v in np.linspace(0.3, 3.0, 2701) * out[peak]:
        error = np.sum((v * np.tanh(linear / v) - out[rising]) ** 2)
        if best is None or error < best[0]:
            best = (error, v)
    return best[1]


class Model:
    """The Verilator build of model/npath_rx_tb.sv, run on one set of parameters."""

    def __init__(self, folder, parameters, table, f_lo, steps, window_s=WINDOW_S):
        self.folder = pathlib.Path(folder)
        if not (ROOT / BINARY).is_file():
            raise MeasError(f"{BINARY} is not built (make model)")
        self.parameters = dict(parameters)
        self.f_lo = f_lo
        self.steps = steps
        self.table = self.folder / "lo_table.txt"
        np.savetxt(self.table, table, fmt="%.9e")
        self.periods = int(round(window_s * f_lo))
        self.settle = int(round(1.5e-6 * f_lo))
        self.runs = 0

    def run(self, tones, bins, **changes):
        """Phasors at each bin frequency: out_i, out_q, rfin and node_i."""
        arguments = [str(ROOT / BINARY)]
        values = {**self.parameters, **changes}
        arguments += [f"+{name}={value:.12g}" for name, value in sorted(values.items())]
        arguments += [f"+f_lo={self.f_lo:.12g}", f"+steps={self.steps}", f"+settle={self.settle}",
                      f"+window={self.periods}", f"+lo_table={self.table}",
                      f"+tones={len(tones)}", f"+bins={len(bins)}"]
        for k, (frequency, emf) in enumerate(tones):
            arguments += [f"+tone{k}_hz={frequency:.12g}", f"+tone{k}_emf={emf:.12g}"]
        arguments += [f"+bin{k}_hz={frequency:.12g}" for k, frequency in enumerate(bins)]
        self.runs += 1
        log = self.folder / f"model_{self.runs}.log"
        with open(log, "w") as handle:
            done = subprocess.run(arguments, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text()
        if done.returncode != 0:
            raise MeasError(f"model run {self.runs} stopped with code {done.returncode}: {text[-300:]}")
        try:
            return parse_bins(text, len(bins))
        except MeasError as error:
            raise MeasError(f"model run {self.runs}: {error}") from None

    def gain(self, offset, emf=WANTED_EMF, **changes):
        """Gain, S11 and node gain for one tone at LO + offset."""
        rf = self.f_lo + offset
        at_offset, at_rf = self.run([(rf, emf)], [offset, rf], **changes)
        return {
            "gain_db": gain_db(at_offset["out_i"], emf),
            "node_gain_db": gain_db(at_offset["node_i"], emf),
            "s11_db": s11_db(at_rf["rfin"], -1j * emf),
        }

    def iip3(self, power_dbm, low=45e6, high=85e6, **changes):
        """Out-of-band IIP3 from two equal tones, referred to the input by the in-band gain."""
        product = 2 * low - high
        emf = emf_of_dbm(power_dbm)
        tones = [(self.f_lo + low, emf), (self.f_lo + high, emf)]
        (at_product,) = self.run(tones, [product], **changes)
        gain = self.gain(product, **changes)["gain_db"]
        product_dbm = dbm_of_available(abs(at_product["out_i"]) / 10 ** (gain / 20))
        return intercept_dbm(power_dbm, product_dbm), product_dbm

    def desense(self, blocker_dbm, offset=5e6, blocker_offset=40e6, **changes):
        """Drop in the wanted tone's gain with a blocker at LO + blocker_offset."""
        clean = self.gain(offset, **changes)["gain_db"]
        tones = [(self.f_lo + offset, WANTED_EMF), (self.f_lo + blocker_offset, emf_of_dbm(blocker_dbm))]
        (wanted,) = self.run(tones, [offset], **changes)
        return clean - gain_db(wanted["out_i"], WANTED_EMF)


def level_at(function, target, low, high, step=3.0, steps=5):
    """The input at which a rising function first reaches target, None if it stays below up to high.

    The input rises from low in steps, so the function is never evaluated far past the
    crossing, and the last step is bisected.
    """
    if function(low) >= target:
        raise MeasError(f"{target:g} is already reached at {low:g}")
    below = low
    while below < high:
        above = min(below + step, high)
        if function(above) >= target:
            for _ in range(steps):
                middle = (below + above) / 2
                if function(middle) < target:
                    below = middle
                else:
                    above = middle
            return (below + above) / 2
        below = above
    return None


def crossing(x, y, target):
    """The first x at which sampled y rises through target, interpolated linearly."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or np.any(np.diff(x) <= 0):
        raise MeasError("the samples need at least two rising x values, one y each")
    above = np.nonzero(y >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasError(f"{target:g} is not crossed inside the samples")
    k = above[0]
    return x[k - 1] + (target - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])


def print_parameters(parameters):
    for name, value in sorted(parameters.items()):
        print(f"parameter {name} {value:.6g}")


def receiver_gain(folder):
    """Gain of the transistor run at LO + 5 MHz, fitted as meas.figures rx does."""
    waves = read_wrdata(str(pathlib.Path(folder) / "rx.txt"), ["rfin", "ioutp", "ioutn"])
    t, positive = waves["ioutp"]
    (tone,) = phasors(t, positive - waves["ioutn"][1], [5e6], 150e-9, 350e-9, drift=2)
    return gain_db(tone, WANTED_EMF)


def fitted_model(args, f_lo=1e9):
    """Block runs, parameters and the model at the signoff corner, in the run folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    blocks = Blocks(folder)
    parameters, table = characterize(blocks, f_lo, args.steps)
    print_parameters(parameters)
    return blocks, Model(folder, parameters, table, f_lo, args.steps)


def agreement(args):
    blocks, model = fitted_model(args)
    model_gain = model.gain(5e6)["gain_db"]
    blocks.run("rx_agreement")
    transistor_gain = receiver_gain(blocks.folder)
    emit("model_gain_db", model_gain)
    emit("rx_gain_db", transistor_gain)
    emit("gain_error_db", abs(model_gain - transistor_gain))


def linearity(args):
    _, model = fitted_model(args)
    wanted = model.gain(5e6)
    far = model.gain(40e6)
    emit("gain_db", wanted["gain_db"])
    emit("rejection_db", wanted["gain_db"] - far["gain_db"])
    emit("s11_db", wanted["s11_db"])
    low_iip3, _ = model.iip3(args.power - 6)
    iip3, product_dbm = model.iip3(args.power)
    emit("iip3_dbm", iip3)
    emit("im3_input_dbm", product_dbm)
    # a slope of 3 gives the same intercept 6 dB lower
    emit("iip3_slope_error_db", iip3 - low_iip3)
    # the intercept with one block's third-order term left out, to show where IM3 is made
    for name, term in (("nic", "nic_k3"), ("tia", "tia_k3"), ("switch", "sw_c3")):
        emit(f"iip3_without_{name}_dbm", model.iip3(args.power, **{term: 0.0})[0])
    emit("gain_drop_db", model.desense(-8.0))


CURVE_OFFSETS = [1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 15e6, 20e6, 30e6, 40e6, 50e6, 70e6, 100e6, 150e6, 200e6]
BLOCKER_OFFSETS = [2e6, 3e6, 7e6, 10e6, 15e6, 20e6, 30e6, 40e6, 50e6, 70e6, 100e6]
BLOCKER_RANGE_DBM = (-40.0, 6.0)


def write_record(path, header, rows, columns):
    with open(path, "w") as handle:
        handle.write(f"# {header}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def curves(args):
    """Model sweeps for the datasheet, written as CSV records into args.out."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    header = f"model, corner {corner}, {args.label}"
    blocks = Blocks(folder)
    for f_lo, name in ((1e9, "1g"), (0.3e9, "300m")):
        parameters, table = characterize(blocks, f_lo, args.steps)
        print_parameters(parameters)
        with open(out / f"model_parameters_{name}.csv", "w") as handle:
            handle.write(f"# {header}, LO {f_lo:g} Hz\nname,value\n")
            handle.writelines(f"{key},{value:.6g}\n" for key, value in sorted(parameters.items()))
        # a 1 us window holds whole periods of every offset in steps of 1 MHz
        model = Model(folder, parameters, table, f_lo, args.steps, window_s=1e-6)
        rows = []
        for offset in CURVE_OFFSETS:
            with_nic = model.gain(offset)
            without = model.gain(offset, nic_gm=0.0)
            rows.append([offset, with_nic["gain_db"], with_nic["node_gain_db"], without["node_gain_db"],
                         with_nic["s11_db"], without["gain_db"]])
        write_record(out / f"model_offset_{name}.csv", f"{header}, LO {f_lo:g} Hz", rows,
                     ["offset_hz", "gain_db", "node_gain_db", "node_gain_no_nic_db", "s11_db", "gain_no_nic_db"])
        emit(f"gain_{name}_db", rows[CURVE_OFFSETS.index(5e6)][1])
        if f_lo != 1e9:
            continue
        rows = [[power, model.desense(power)] for power in range(-30, 1, 2)]
        write_record(out / "model_blocker_1g.csv", f"{header}, wanted -40 dBm at LO + 5 MHz, blocker at LO + 40 MHz",
                     rows, ["blocker_dbm", "gain_drop_db"])
        rows = []
        for blocker_offset in BLOCKER_OFFSETS:
            def drop(power):
                return model.desense(power, blocker_offset=blocker_offset)
            point = level_at(drop, 1.0, *BLOCKER_RANGE_DBM)
            # a blocker that desenses by less than 1 dB at the top of the range
            if point is None:
                point = np.inf
            rows.append([blocker_offset, point])
        write_record(out / "model_desense_point_1g.csv",
                     f"{header}, wanted -40 dBm at LO + 5 MHz, blocker power for 1 dB of desensitization"
                     f" (inf: under 1 dB at {BLOCKER_RANGE_DBM[1]:g} dBm)",
                     rows, ["blocker_offset_hz", "desense_1db_dbm"])
        rows = []
        for power in range(-45, -4, 5):
            iip3, product = model.iip3(power)
            rows.append([power, product, iip3])
        write_record(out / "model_iip3_1g.csv", f"{header}, tones at LO + 45 and LO + 85 MHz, product at LO + 5 MHz",
                     rows, ["tone_dbm", "im3_input_dbm", "iip3_dbm"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model")
    sub = parser.add_subparsers(dest="bench", required=True)
    p = sub.add_parser("agreement", help="model and transistor gain at LO + 5 MHz, LO 1.0 GHz")
    p.add_argument("--steps", type=int, default=128, help="model steps per LO period")
    p.set_defaults(run=agreement)
    p = sub.add_parser("linearity", help="model gain, rejection, out-of-band IIP3 and desense")
    p.add_argument("--steps", type=int, default=128, help="model steps per LO period")
    p.add_argument("--power", type=float, default=-25.0, help="power of each IIP3 tone, dBm")
    p.set_defaults(run=linearity)
    p = sub.add_parser("curves", help="model sweeps for the datasheet")
    p.add_argument("--steps", type=int, default=128, help="model steps per LO period")
    p.add_argument("--out", required=True, help="folder for the CSV records")
    p.add_argument("--label", default="", help="what made the records, for their header")
    p.set_defaults(run=curves)
    return run_command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
