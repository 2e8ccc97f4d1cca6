"""Writes benches/loops.sp, the loop-gain testbench, from the probe list below."""

import pathlib

STATES = [  # clock level and divider state, with the LO phase that stays high
    ("vdd", 1, 0, "LO0"),
    ("0", 1, 1, "LO90"),
    ("vdd", 0, 1, "LO180"),
    ("0", 0, 0, "LO270"),
]

# selector, record stem, return, forward and through-current expressions for instance X
PROBES = [
    (1, "tia_dm_i", "v(X.otip)-v(X.otin)", "v(ioutpN)-v(ioutnN)", "(i(v.X.vpdin)-i(v.X.vpdip))/2"),
    (2, "tia_dm_q", "v(X.otqp)-v(X.otqn)", "v(qoutpN)-v(qoutnN)", "(i(v.X.vpdqn)-i(v.X.vpdqp))/2"),
    (3, "tia_cm_i", "(v(X.otip)+v(X.otin))/2", "(v(ioutpN)+v(ioutnN))/2", "-(i(v.X.vpdip)+i(v.X.vpdin))/2"),
    (4, "tia_cm_q", "(v(X.otqp)+v(X.otqn))/2", "(v(qoutpN)+v(qoutnN))/2", "-(i(v.X.vpdqp)+i(v.X.vpdqn))/2"),
    (5, "nic_cm_i", "v(X.sgai)", "v(X.sgi)", "-i(v.X.vpni)"),
    (6, "nic_cm_q", "v(X.sgaq)", "v(X.sgq)", "-i(v.X.vpnq)"),
    (7, "vocm", "v(X.vfb)", "v(X.vsense)", "-i(v.X.vpv)"),
]

HEADER = """\
* loops: TIA differential, TIA common-mode, NIC common-mode and VOCM buffer loop gains by Tian's method, clock held
* Written by tools/make_loops_deck.py; edit that script, not this file.
.include $ROOT/benches/rx_probed.spice
.include $ROOT/cells/rf_coupling.spice
.include $ROOT/benches/adc_load.spice

.param sel=0 inj=0


VDD vdd 0 {vdd}
"""

OPTRAN = "optran 0 0 0 $opstep 2u 0"


def main():
    lines = [HEADER]
    for index, (clock, i_level, q_level, phase) in enumerate(STATES):
        n = index
        lines.append(f"* STATE {n}: {phase} held high")
        lines.append(f"VRF{n} rfin{n} 0 dc 0 portnum {n + 1} z0 50")
        lines.append(f"VCK{n} clksrc{n} 0 dc {{{clock}}}")
        lines.append(f"RCK{n} clksrc{n} clk{n} 50")
        lines.append(f"XR{n} rfin{n} clk{n} ioutp{n} ioutn{n} qoutp{n} qoutn{n} bbip{n} bbin{n} bbqp{n} bbqn{n} vdd 0 rx_probed")
        for k, node in enumerate(("ioutp", "ioutn", "qoutp", "qoutn")):
            lines.append(f"XADC{n}{k} {node}{n} 0 adc_load")
        levels = {"i": i_level, "ib": 1 - i_level, "q": q_level, "qb": 1 - q_level}
        high = "{vdd}"
        sets = " ".join(f"v(xr{n}.xlo.{name})={high if level else 0}" for name, level in levels.items())
        lines.append(f".nodeset {sets}")
        lines.append("")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("* Operating points by a 2 us transient from the nodesets. Gmin and source stepping")
    lines.append("* leave the divider latches at their metastable midpoint with no LO phase high.")
    lines.append("* Which state the latches keep is a race against the rest of the receiver in that")
    lines.append("* transient, so a state that comes out wrong is tried again with another step.")
    lines.append("* reset drops the optran setting, so it is given again before every analysis.")
    lines.append("* A transient that fails leaves lost as it was, so the next step is tried. At ff MOS,")
    lines.append("* wcs capacitors, 1.32 V and -40 C only the 2 ns step gets through.")
    held = " + ".join(f"(v(xr{n}.lo{phase[2:].lower()}) lt half)" for n, (_, _, _, phase) in enumerate(STATES))
    lines.append(f"let lost = {len(STATES)}")
    for step in ("10n", "5n", "20n", "2n"):
        lines.append("if lost > 0")
        lines.append(f"set opstep = {step}")
        lines.append(OPTRAN)
        lines.append("op")
        lines.append("let half = v(vdd) / 2")
        lines.append(f"let lost = {held}")
        lines.append("end")
    phases = " ".join(f"v(xr{n}.lo{p})" for n in range(len(STATES)) for p in (0, 90, 180, 270))
    lines.append(f"wrdata phases.txt {phases}")
    for selector, stem, ret, fwd, cur in PROBES:
        for inj, suffix in ((1, "v"), (2, "i")):
            lines.append(f"alterparam sel={selector}")
            lines.append(f"alterparam inj={inj}")
            lines.append("reset")
            lines.append(OPTRAN)
            lines.append("ac dec 20 1k 2g")
            for n in range(len(STATES)):
                def fill(text):
                    return text.replace("X.", f"xr{n}.").replace("N)", f"{n})")
                lines.append(f"let ret{n} = {fill(ret)}")
                lines.append(f"let fwd{n} = {fill(fwd)}")
                lines.append(f"let cur{n} = {fill(cur)}")
                lines.append(f"wrdata {stem}_s{n}_{suffix}.txt ret{n} fwd{n} cur{n}")
            lines.append("destroy all")
    lines.append("rusage totalcputime")
    lines.append(".endc")
    lines.append(".end")
    target = pathlib.Path(__file__).resolve().parent.parent / "benches" / "loops.sp"
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
