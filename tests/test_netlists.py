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
    shared = [line for line in product if line[0].upper() in ("XCAC", "XLO", "XBIAS") or line[0].startswith("Cw_")]
    assert len(shared) == 12
    for line in shared:
        assert line in probed, f"{' '.join(line)} differs in rx_probed"


def test_probed_receiver_uses_the_mixer_and_core_wiring():
    core = subckt_lines("cells/npath_core.spice", "npath_core")
    probed = subckt_lines("benches/rx_probed.spice", "rx_probed")
    mixer = next(line for line in core if line[0] == "XMIX")
    assert mixer in probed
