import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subckt_lines(path, name):
    text = (ROOT / path).read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
    assert match, f"no subckt {name} in {path}"
    return [line.split() for line in match.group(0).splitlines() if line and not line.startswith("*")]


def test_probed_receiver_keeps_the_product_wiring():
    product = subckt_lines("cells/npath_rx.spice", "npath_rx_nodes")
    probed = subckt_lines("benches/rx_probed.spice", "rx_probed")
    shared = [line for line in product if line[0].upper() in ("XIN", "XLO") or line[0].startswith("Cw_")]
    assert len(shared) == 10
    for line in shared:
        assert line in probed, f"{' '.join(line)} differs in rx_probed"
    # the drawn core carries its own routes, the probed receiver's schematic core their estimate
    core_loads = {line[0] for line in probed if line[0].startswith("Cw_")} - {line[0] for line in shared}
    assert core_loads == {"Cw_rf", "Cw_bbip", "Cw_bbin", "Cw_bbqp", "Cw_bbqn"}


def test_probed_receiver_uses_the_mixer_and_core_wiring():
    core = subckt_lines("cells/npath_core.spice", "npath_core")
    probed = subckt_lines("benches/rx_probed.spice", "rx_probed")
    mixer = next(line for line in core if line[0] == "XMIX")
    assert mixer in probed


def test_probed_receiver_wires_the_bias_as_the_product_does():
    product = {line[0]: line for line in subckt_lines("cells/npath_rx.spice", "npath_rx_nodes")}
    bias = {line[0]: line for line in subckt_lines("cells/bias.spice", "bias")}
    probed = {line[0]: line for line in subckt_lines("benches/rx_probed.spice", "rx_probed")}
    assert product["XBIAS"][1:-1] == bias[".subckt"][2:]
    assert probed["XBREF"][1:] == bias["XREF"][1:]
    # the buffer's divider tap and input are joined in the product and split by the probe
    assert bias["XBUF"][6] == bias["XBUF"][7]
    assert probed["XBBUF"][1:6] + probed["XBBUF"][8:] == bias["XBUF"][1:6] + bias["XBUF"][8:]
    assert probed["VPV"][1:3] == [probed["XBBUF"][7], probed["XBBUF"][6]]


def test_power_split_receiver_keeps_the_product_wiring():
    product = subckt_lines("cells/npath_rx.spice", "npath_rx_nodes")
    split = subckt_lines("benches/power_split.sp", "rx_split")
    assert split[0][2:] == product[0][2:]

    ammeters = [line for line in split if line[0].upper().startswith("VAM")]
    assert len(ammeters) == 4
    assert all(line[1] == "VDD" and line[3:] == ["dc", "0"] for line in ammeters)
    supplies = {line[2] for line in ammeters}

    # each block sits on its own ammeter, and is otherwise wired as in the product
    others = {line[0]: line for line in split[1:] if line not in ammeters}
    for line in product[1:]:
        other = others.pop(line[0], None)
        assert other, f"{line[0]} is missing from rx_split"
        assert [("VDD" if token in supplies else token) for token in other] == line, f"{line[0]} differs in rx_split"
        if "VDD" in line:
            assert "VDD" not in other, f"{line[0]} is on the supply past the ammeters"
    assert not others, f"rx_split adds {sorted(others)}"
    used = {token for line in split if line not in ammeters for token in line}
    assert supplies <= used
