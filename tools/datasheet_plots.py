"""Draws the datasheet's curves from the records in doc/records.

Model curves come from make datasheet-curves, transistor points from the sign-off values
that make datasheet-values copies. Every plot names both runs in its footer.
"""

import csv
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas.model import crossing  # noqa: E402

SIZE = (5.0, 3.3)


def read_record(path):
    """Header comment and columns of a record written by meas.model."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise SystemExit(f"{path}: no header line")
    rows = list(csv.reader(lines[1:]))
    names, body = rows[0], rows[1:]
    if not body:
        raise SystemExit(f"{path}: no rows")
    columns = {}
    for k, name in enumerate(names):
        try:
            columns[name] = np.array([float(row[k]) for row in body])
        except (ValueError, IndexError):
            columns[name] = [row[k] for row in body]
    return lines[0][2:], columns


def read_values(path):
    """Sign-off row values as {(row, corner): value}, and the header naming their run."""
    header, columns = read_record(path)
    values = {}
    for row, where, value in zip(columns["row"], columns["where"], columns["value"]):
        values[(row, where)] = float(value)
    return header, values


def finish(figure, axes, path, notes):
    axes.grid(True, which="both", alpha=0.3)
    lines = [line for note in notes for line in textwrap.wrap(note, 100)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(records, out):
    records, out = pathlib.Path(records), pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    model_1g_note, model_1g = read_record(records / "model_offset_1g.csv")
    model_300m_note, model_300m = read_record(records / "model_offset_300m.csv")
    values_note, values = read_values(records / "signoff_values.csv")
    _, parameters = read_record(records / "model_parameters_1g.csv")
    parameters = dict(zip(parameters["name"], parameters["value"]))
    model_notes = [f"lines: {model_1g_note}"]
    transistor_note = f"points: {values_note}, tt, extracted core"

    gain_1g = values[("gain_1g", "tt")]
    points_1g = [(5e6, gain_1g), (40e6, gain_1g - values[("rejection", "tt")])]
    points_300m = [(5e6, values[("gain_300m", "tt")])]

    # GAIN AGAINST OFFSET
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(model_1g["offset_hz"] / 1e6, model_1g["gain_db"], label="model, LO 1.0 GHz")
    axes.semilogx(model_300m["offset_hz"] / 1e6, model_300m["gain_db"], label="model, LO 0.3 GHz")
    axes.plot(*zip(*[(f / 1e6, g) for f, g in points_1g]), "o", color="C0", label="transistors, LO 1.0 GHz")
    axes.plot(*zip(*[(f / 1e6, g) for f, g in points_300m]), "s", color="C1", label="transistors, LO 0.3 GHz")
    axes.set_xlabel("RF offset from the LO (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "gain_offset.png", [f"lines: {model_1g_note}; {model_300m_note}", transistor_note])

    # BASEBAND NODE WITH AND WITHOUT THE NIC
    zero = 1 / (2 * np.pi * 2 * parameters["nic_cs"] * (1 / parameters["nic_gm"] + parameters["nic_rz"] / 2))
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = model_1g["offset_hz"] / 1e6
    axes.semilogx(offsets, model_1g["node_gain_db"], label="with the NIC")
    axes.semilogx(offsets, model_1g["node_gain_no_nic_db"], label="NIC pair off (nic_gm = 0)")
    start = model_1g["node_gain_db"][np.argmin(np.abs(offsets - 10))]
    guide = np.array([10, 100])
    axes.semilogx(guide, start - 40 * np.log10(guide / 10), "k--", linewidth=0.8, label="-40 dB/decade")
    axes.semilogx(guide, start - 20 * np.log10(guide / 10), "k:", linewidth=0.8, label="-20 dB/decade")
    axes.axvline(zero / 1e6, color="0.5", linewidth=0.8)
    axes.text(zero / 1e6, axes.get_ylim()[1], f" NIC zero {zero / 1e6:.0f} MHz", fontsize=7, va="top")
    axes.set_xlabel("RF offset from the LO (MHz), LO 1.0 GHz")
    axes.set_ylabel("I node over available voltage (dB)")
    axes.legend(fontsize=7, loc="lower left")
    finish(figure, axes, out / "node_response.png", model_notes)

    # S11
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(model_1g["offset_hz"] / 1e6, model_1g["s11_db"], label="model, LO 1.0 GHz")
    axes.semilogx(model_300m["offset_hz"] / 1e6, model_300m["s11_db"], label="model, LO 0.3 GHz")
    axes.plot([5], [values[("s11_1g", "tt")]], "o", color="C0", label="transistors, LO 1.0 GHz")
    axes.plot([5], [values[("s11_300m", "tt")]], "s", color="C1", label="transistors, LO 0.3 GHz")
    axes.axhline(-8, color="C3", linewidth=0.8, label="limit at 5 MHz")
    axes.set_xlabel("RF offset from the LO (MHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "s11_offset.png", [f"lines: {model_1g_note}; {model_300m_note}", transistor_note])

    # BLOCKER
    blocker_note, blocker = read_record(records / "model_blocker_1g.csv")
    swept_note, swept = read_record(records / "transistor_desense_1g.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(blocker["blocker_dbm"], blocker["gain_drop_db"], label="model")
    axes.plot([-8], [values[("desense", "tt")]], "o", label="transistors, desense testbench")
    axes.plot(swept["blocker_dbm"], swept["gain_drop_db"], "s", label="transistors, make desense-point")
    axes.axhline(1, color="C3", linewidth=0.8, label="limit at -8 dBm")
    axes.set_xlabel("blocker at LO + 40 MHz (dBm)")
    axes.set_ylabel("drop of the LO + 5 MHz gain (dB)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "blocker.png", [f"line: {blocker_note}", transistor_note, f"squares: {swept_note}"])

    # BLOCKER POWER FOR 1 DB OF DESENSITIZATION
    point_note, point = read_record(records / "model_desense_point_1g.csv")
    offsets = point["blocker_offset_hz"] / 1e6
    levels = point["desense_1db_dbm"]
    finite = np.isfinite(levels)
    at_40 = crossing(swept["blocker_dbm"], swept["gain_drop_db"], 1.0)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(offsets[finite], levels[finite], "o-", label="model")
    if not finite.all():
        axes.plot(offsets[~finite], np.full(np.count_nonzero(~finite), axes.get_ylim()[1]), "^", color="C0",
                  label="model, above the swept range")
    axes.plot([40], [at_40], "s", color="C1", label="transistors")
    axes.axhline(-8, color="C3", linewidth=0.8, label="desense row at 40 MHz")
    axes.set_xlabel("blocker offset from the LO (MHz), LO 1.0 GHz")
    axes.set_ylabel("blocker for 1 dB drop (dBm)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "desense_point.png", [f"line: {point_note}", f"square: {swept_note}"])

    # OUT-OF-BAND IIP3
    iip3_note, iip3 = read_record(records / "model_iip3_1g.csv")
    tone = iip3["tone_dbm"]
    product = iip3["im3_input_dbm"]
    intercept = iip3["iip3_dbm"][np.argmin(np.abs(tone + 25))]
    span = np.linspace(tone.min(), intercept + 5, 50)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(span, span, "k:", linewidth=0.8, label="each tone")
    axes.plot(span, 3 * span - 2 * intercept, "k--", linewidth=0.8, label="slope 3 through -25 dBm")
    axes.plot(tone, product, "o-", label="IM3 at LO + 5 MHz, input-referred")
    axes.plot([intercept], [intercept], "x", color="C3")
    axes.text(intercept, intercept, f"  IIP3 {intercept:.1f} dBm", fontsize=7, va="top")
    axes.set_xlabel("each tone at LO + 45 and LO + 85 MHz (dBm)")
    axes.set_ylabel("input-referred power (dBm)")
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, axes, out / "iip3.png", [iip3_note])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/records", sys.argv[2] if len(sys.argv) > 2 else "doc"))
