"""Figures of the receiver testbenches, printed as 'name = value' for signoff."""

import argparse
import itertools
import os
import sys

import numpy as np

from meas import MeasError, run_command
from meas.kick import decay_db, periodic_residue, worst
from meas.loop import loop_gain, phase_margin
from meas.phases import running_start
from meas.startup import settle_time
from meas.tones import db, gain_db, image_rejection_db, phasor, phasors, s11_db, settling_phasors, tone_dbm
from meas.waves import read_complex, read_wrdata, window

RX_VECTORS = ["rfin", "ioutp", "ioutn", "qoutp", "qoutn", "idd"]
DRIFT = 2
EMISSION_HARMONICS = [1, 2, 4]
POWER_BLOCKS = ["lo_gen", "core", "tia", "bias"]


def record(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def emit(name, value):
    if not np.isfinite(value):
        raise MeasError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def average(t, y, start, stop):
    """Time average of y over the window, by the trapezoidal rule on the record's own points."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or t[inside][-1] - t[inside][0] < 0.99 * (stop - start):
        raise MeasError(f"record {t[0]:.4g}..{t[-1]:.4g} s does not hold {start:.4g}..{stop:.4g} s")
    return np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def blocker_products(offsets):
    """The wanted tone, the blocker and their products up to third order in the baseband."""
    if len(offsets) != 2:
        raise MeasError(f"offsets {offsets} are not a wanted tone and a blocker")
    wanted, blocker = offsets
    tones = [wanted, blocker]
    for m, n in itertools.product(range(4), range(-3, 4)):
        frequency = abs(m * blocker + n * wanted)
        if m + abs(n) <= 3 and frequency > 0 and frequency not in tones:
            tones.append(frequency)
    return tones


def receiver_phasors(path, frequencies, start, stop, period=0.0):
    """I and Q output tones, with a quadratic drift term or, given the LO period, decaying terms."""
    waves = read_wrdata(path, RX_VECTORS)
    t, _ = waves["ioutp"]
    i_out = waves["ioutp"][1] - waves["ioutn"][1]
    q_out = waves["qoutp"][1] - waves["qoutn"][1]
    if period:
        i_tones = settling_phasors(t, i_out, frequencies, start, stop, period)
        q_tones = settling_phasors(t, q_out, frequencies, start, stop, period)
    else:
        i_tones = phasors(t, i_out, frequencies, start, stop, drift=DRIFT)
        q_tones = phasors(t, q_out, frequencies, start, stop, drift=DRIFT)
    return waves, {f: (i_tones[k], q_tones[k]) for k, f in enumerate(frequencies)}


def rx(args):
    offsets = [float(x) for x in args.offsets.split(",")]
    if args.settling:
        waves, found = receiver_phasors(record(args.record), blocker_products(offsets), args.start, args.stop, 1 / args.lo)
    else:
        waves, found = receiver_phasors(record(args.record), offsets, args.start, args.stop)
    wanted_i, wanted_q = found[offsets[0]]
    emit("gain_db", gain_db(wanted_i, args.emf))
    if len(offsets) > 1:
        far_i, _ = found[offsets[1]]
        emit("rejection_db", db(wanted_i / far_i))
    t, node = waves["rfin"]
    rf = args.lo + offsets[0]
    emf = -1j * args.emf  # sin() source: E sin(wt) has the phasor -jE
    emit("s11_db", s11_db(phasor(t, node, rf, args.start, args.stop, step=0.5e-12), emf))
    if args.irr:
        emit("irr_db", image_rejection_db(wanted_i, wanted_q))
    if args.emission:
        # The port's source has no tone at the LO harmonics, and the node's whole tone there is
        # leakage. At f_LO it still holds the baseband offset that settles through the window.
        harmonics = [n * args.lo for n in EMISSION_HARMONICS]
        leaks = phasors(t, node, harmonics, args.start, args.stop, step=0.25e-12)
        for n, leak in zip(EMISSION_HARMONICS, leaks):
            emit(f"lo_emission_{n}x_dbm", tone_dbm(leak))
    if args.nodes:
        nodes = read_wrdata(record(args.nodes), ["bbip", "bbin"])
        t, positive = nodes["bbip"]
        node = positive - nodes["bbin"][1]
        node_tones = phasors(t, node, offsets, args.start, args.stop, drift=DRIFT)
        emit("node_gain_db", gain_db(node_tones[0], args.emf))
        if len(offsets) > 1:
            emit("node_rejection_db", db(node_tones[0] / node_tones[1]))
    if args.offsets_out:
        # the window holds whole periods of every tone, so its mean is the offset
        for name, (positive, negative) in (("offset_i_mv", ("ioutp", "ioutn")), ("offset_q_mv", ("qoutp", "qoutn"))):
            t, y = waves[positive]
            _, samples = window(t, y - waves[negative][1], args.start, args.stop, 1e-12)
            emit(name, 1e3 * np.mean(samples))
    if args.power:
        t, current = waves["idd"]
        emit("power_mw", -average(t, current, args.start, args.stop) * args.vdd * 1e3)


def power(args):
    waves = read_wrdata(record(args.record), ["total", *POWER_BLOCKS])
    currents = {name: average(*wave, args.start, args.stop) for name, wave in waves.items()}
    total = -currents["total"] * args.vdd * 1e3
    blocks = {name: currents[name] * args.vdd * 1e3 for name in POWER_BLOCKS}

    # Every block draws through its own ammeter. A block wired past them or an ammeter
    # turned round breaks the sum.
    if abs(sum(blocks.values()) - total) > 1e-3 * abs(total):
        raise MeasError(f"blocks add to {sum(blocks.values()):.4g} mW, the supply gives {total:.4g} mW")
    for name, value in blocks.items():
        emit(f"power_{name}_mw", value)
    emit("power_total_mw", total)


def desense(args):
    # every tone of the record goes into the fit, or the decaying terms pick up the blocker
    offsets = [float(x) for x in args.offsets.split(",")]
    tones = blocker_products(offsets)
    gains = []
    for name in (args.record, args.blocked):
        _, found = receiver_phasors(record(name), tones, args.start, args.stop, 1 / args.lo)
        gains.append(gain_db(found[offsets[0]][0], args.emf))
    emit("gain_db", gains[0])
    emit("gain_blocked_db", gains[1])
    emit("gain_drop_db", gains[0] - gains[1])


def desense_arguments(parser):
    """The arguments of desense, which meas.desense takes as well."""
    parser.add_argument("--record", default="clean.txt")
    parser.add_argument("--blocked", default="blocked.txt")
    parser.add_argument("--lo", type=float, required=True)
    parser.add_argument("--offsets", required=True, help="wanted tone and blocker")
    parser.add_argument("--emf", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)


def kick(args):
    waves = read_wrdata(record(args.record), ["bbip", "bbin", "bbqp", "bbqn", "ioutp", "ioutn", "qoutp", "qoutn"])
    t, _ = waves["bbip"]
    decays = {"dm": [], "cm": []}
    for positive, negative in (("bbip", "bbin"), ("bbqp", "bbqn")):
        p = waves[positive][1]
        n = waves[negative][1]
        for mode, y in (("dm", p - n), ("cm", (p + n) / 2)):
            if args.period:
                # the reference period ends 0.1 ns before the kick so that no edge leaks into it
                reference_stop = args.kick - 0.1e-9
                grid, residue = periodic_residue(t, y, args.period, reference_stop, step=1e-12)
                decay = decay_db(grid, residue, args.kick_end + args.delay, reference_stop - args.period, reference_stop)
            else:
                decay = decay_db(t, y, args.kick_end + args.delay, args.kick - 50e-9, args.kick)
            decays[mode].append(decay)
    emit("decay_dm_db", worst(*decays["dm"]))
    emit("decay_cm_db", worst(*decays["cm"]))
    emit("decay_db", worst(*decays["dm"], *decays["cm"]))
    if args.offsets_out:
        before = (t >= args.kick - 50e-9) & (t <= args.kick)
        for name, (positive, negative) in (("offset_i_mv", ("ioutp", "ioutn")), ("offset_q_mv", ("qoutp", "qoutn"))):
            y = waves[positive][1] - waves[negative][1]
            emit(name, 1e3 * np.mean(y[before]))


def startup(args):
    names = ["vdd", "vbb", "vocm", "ib_nic_i", "ib_nic_q", "ib_tia_i", "ib_tia_q"]
    waves = read_wrdata(record(args.record), names)
    t, supply = waves["vdd"]
    outputs = {name: waves[name][1] for name in names[1:]}
    nominal = {"vbb": 0.22, "vocm": 0.605}
    window = {"vbb": 0.10, "vocm": 0.10}
    for name in names[3:]:
        nominal[name] = args.current
        window[name] = 0.25
    emit("settle_us", 1e6 * settle_time(t, outputs, supply, args.vdd, nominal, window))
    # final values, so that mismatch shows even when every sample settles in time
    emit("vbb_v", outputs["vbb"][-1])
    emit("vocm_v", outputs["vocm"][-1])
    for name in names[3:]:
        emit(f"{name}_ua", 1e6 * outputs[name][-1])


def divider(args):
    names = ["vdd", "lo0", "lo90", "lo180", "lo270"]
    waves = read_wrdata(record(args.record), names)
    t, supply = waves["vdd"]
    phases = [waves[name][1] for name in names[1:]]
    periods, crossing = running_start(t, phases, supply, args.vdd, args.period)
    emit("start_periods", periods)
    # a divider that never runs has no crossing, and start_periods already fails it
    if np.isfinite(crossing):
        emit("crossing_v", crossing)


def held_phases(path, states, vdd):
    """Checks that exactly one LO phase is high in each held state of the divider."""
    names = [f"s{state}_lo{phase}" for state in range(states) for phase in (0, 90, 180, 270)]
    levels = read_wrdata(path, names)
    for state in range(states):
        values = [levels[f"s{state}_lo{phase}"][1][-1] for phase in (0, 90, 180, 270)]
        high = [value > 0.9 * vdd for value in values]
        low = [value < 0.1 * vdd for value in values]
        if sum(high) != 1 or sum(low) != 3:
            raise MeasError(f"state {state}: LO levels {values} are not one phase high")
        if high.index(True) != state:
            raise MeasError(f"state {state}: LO{90 * high.index(True)} is high, expected LO{90 * state}")


def loops(args):
    held_phases(record("phases.txt"), args.states, args.vdd)
    margins = {}
    paired = [(loop, ("i_", "q_")) for loop in args.loops.split(",") if loop]
    shared = [(loop, ("",)) for loop in args.shared_loops.split(",") if loop]
    for loop, sides in paired + shared:
        worst_margin = None
        for state in range(args.states):
            for side in sides:
                stem = f"{loop}_{side}s{state}"
                by_voltage = read_complex(record(f"{stem}_v.txt"), ["ret", "fwd", "cur"])
                by_current = read_complex(record(f"{stem}_i.txt"), ["ret", "fwd", "cur"])
                frequency = by_voltage["ret"][0]
                gain = loop_gain(by_voltage["ret"][1], by_voltage["fwd"][1], by_current["cur"][1])
                margin = phase_margin(frequency, gain)
                print(f"{stem}: {margin:.1f} deg")
                worst_margin = margin if worst_margin is None else min(worst_margin, margin)
        margins[loop] = worst_margin
    for loop, margin in margins.items():
        emit(f"pm_{loop}_deg", margin)


NOISE_GROUPS = [  # path prefix in the noise testbench, group
    ("rs", "source"),
    ("n.xs", "switches"),
    ("n.xcore.xnic", "nic"),
    ("r.xcore.xnic", "nic"),
    ("n.xcore.xmix", "mixer"),
    ("r.xcore.xmix", "mixer"),
    ("n.xtia", "tia"),
    ("r.xtia", "tia"),
    ("n.xbias", "bias"),
    ("r.xbias", "bias"),
    ("n.xadc", "adc"),
    ("r.xadc", "adc"),
    # the extracted core is flat, so its NIC and mixer devices read as one group
    ("n.xcore.x", "core"),
    ("r.xcore.x", "core"),
]


def noise_shares(path):
    """Output noise power by block, from ngspice's integrated noise of every device."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such record")
    totals = {}
    sources = {}
    total = None
    for line in open(path):
        if "=" not in line or not line.startswith("onoise_total"):
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        try:
            value = float(value)
        except ValueError:
            raise MeasError(f"{path}: unreadable line {line.strip()}") from None
        if name == "onoise_total":
            total = value
            continue
        device = name[len("onoise_total_"):]
        leaf = device.rsplit(".", 1)[-1]
        whole = leaf in ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1", "r1") or ("." not in device and "_" not in device)
        if whole:
            totals[device] = value
        else:
            sources[device] = sources.get(device, 0.0) + value**2
    if total is None or not totals:
        raise MeasError(f"{path}: no integrated noise")
    shares = {}
    for device, value in totals.items():
        group = next((g for prefix, g in NOISE_GROUPS if device.startswith(prefix)), None)
        if group is None:
            raise MeasError(f"{path}: {device} belongs to no block")
        shares[group] = shares.get(group, 0.0) + value**2
    # ngspice's total is the power sum of every device's own sources (drain, induced gate,
    # flicker, each resistor section). A PSP device's own total also holds the correlation of
    # its gate and drain noise, so the device totals add to 11 to 26% more over the corners.
    # The shares are taken of the device totals, and the sources must add to the total.
    parts = 0.0
    for device, value in totals.items():
        own = [power for source, power in sources.items() if source.startswith((device + "_", device + " "))]
        parts += sum(own) if own else value**2
    if abs(parts / total**2 - 1.0) > 0.05:
        raise MeasError(f"{path}: device noise sources add to {parts:.4g}, total is {total**2:.4g}")
    summed = sum(shares.values())
    return {group: power / summed for group, power in shares.items()}


def noise(args):
    spectrum = read_wrdata(record(args.record), ["inoise"])
    frequency, density = spectrum["inoise"]
    at = np.interp(args.offset, frequency, density)
    source = 4 * 1.380649e-23 * (273.15 + args.temp) * args.source_ohm
    lti = 10 * np.log10(at**2 / source)
    emit("nf_lti_db", lti)
    emit("nf_db", lti + 10 * np.log10(np.pi**2 / 8))
    if args.parts:
        for group, share in sorted(noise_shares(record(args.parts)).items()):
            emit(f"noise_{group}_pct", 100.0 * share)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.figures")
    sub = parser.add_subparsers(dest="bench", required=True)

    p = sub.add_parser("rx")
    p.add_argument("--record", default="rx.txt")
    p.add_argument("--lo", type=float, required=True)
    p.add_argument("--offsets", required=True)
    p.add_argument("--emf", type=float, required=True)
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    p.add_argument("--irr", action="store_true")
    p.add_argument("--power", action="store_true")
    p.add_argument("--emission", action="store_true", help="LO leakage at RFIN at 1, 2 and 4 f_LO, in dBm into 50 Ohm")
    p.add_argument("--offsets-out", action="store_true", help="mean differential I and Q outputs over the window")
    p.add_argument("--nodes", default="", help="record of the I baseband nodes, for the error budget")
    p.add_argument("--settling", action="store_true", help="output tones as desense reads them: wanted, blocker, their products, decaying terms")
    p.set_defaults(run=rx)

    p = sub.add_parser("power")
    p.add_argument("--record", default="power.txt")
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    p.set_defaults(run=power)

    p = sub.add_parser("desense")
    desense_arguments(p)
    p.set_defaults(run=desense)

    p = sub.add_parser("kick")
    p.add_argument("--record", default="kick.txt")
    p.add_argument("--kick", type=float, required=True)
    p.add_argument("--kick-end", type=float, required=True)
    p.add_argument("--delay", type=float, default=5e-9)
    p.add_argument("--period", type=float, default=0.0)
    p.add_argument("--offsets-out", action="store_true")
    p.set_defaults(run=kick)

    p = sub.add_parser("startup")
    p.add_argument("--record", default="startup.txt")
    p.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    p.add_argument("--current", type=float, required=True)
    p.set_defaults(run=startup)

    p = sub.add_parser("divider")
    p.add_argument("--record", default="phases.txt")
    p.add_argument("--period", type=float, required=True, help="LO period")
    p.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    p.set_defaults(run=divider)

    p = sub.add_parser("loops")
    p.add_argument("--loops", default="tia_dm,tia_cm,nic_cm", help="loops with an I and a Q instance")
    p.add_argument("--shared-loops", default="vocm", help="loops with one instance for both I and Q")
    p.add_argument("--states", type=int, default=4)
    p.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    p.set_defaults(run=loops)

    p = sub.add_parser("noise")
    p.add_argument("--record", default="noise.txt")
    p.add_argument("--offset", type=float, default=5e6)
    p.add_argument("--source-ohm", type=float, default=2 * 246.7)
    p.add_argument("--parts", default="", help="integrated noise of every device, from print all")
    p.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    p.set_defaults(run=noise)

    return run_command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
