import pytest

from tools.merge_fingers import merge

FINGERS = """\
.subckt core A B G VSS
X0 A G B VSS sg13_lv_nmos w=5u l=0.13u ad=1.5p as=1p pd=7u ps=4u
X1 B G A VSS sg13_lv_nmos w=5u l=0.13u ad=1p as=1.5p pd=4u
+ ps=7u
X2 A G B VSS sg13_lv_nmos w=5u l=0.13u ad=1.5p as=1p pd=7u ps=4u
X3 A B G VSS sg13_lv_nmos w=5u l=0.13u ad=1p as=1p pd=4u ps=4u
C0 A VSS 2f
.ends
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_that_share_their_nets_become_one_device():
    merged = devices(merge(FINGERS.splitlines(keepends=True)))
    assert sorted(merged) == ["X0", "X3"]
    first = parameters(merged["X0"])
    assert float(first["w"]) == pytest.approx(15e-6, rel=1e-6, abs=0)
    assert first["ng"] == "3"
    # junction areas add up per net, whichever side each finger calls drain
    drain, source = merged["X0"][1], merged["X0"][3]
    areas = {drain: float(first["ad"]), source: float(first["as"])}
    assert areas == pytest.approx({"A": 4.5e-12, "B": 3.0e-12}, rel=1e-6, abs=0)


def test_a_finger_on_other_nets_stays_apart():
    merged = devices(merge(FINGERS.splitlines(keepends=True)))
    assert merged["X3"][1:4] == ["A", "B", "G"]
    assert parameters(merged["X3"])["ng"] == "1"


def test_other_lines_are_kept():
    merged = merge(FINGERS.splitlines(keepends=True))
    assert "C0 A VSS 2f" in merged
    assert merged[0].startswith(".subckt core")


def test_an_unreadable_value_fails():
    with pytest.raises(ValueError):
        merge(["X0 A G B VSS sg13_lv_nmos w=5u l=0.13u ad=1.5q\n"])
