"""tools/merge_fingers.py: parallel fingers into one instance, known sums, both orientations, bad input."""
import pytest

from tools import merge_fingers as mf

NET = """* t
.subckt t a b c VSS
X0 a g c VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=10u l=1u pre_layout=0
C1 a VSS 1f
X1 c g a VSS sg13_lv_nmos ad=4p pd=7u as=8p ps=11u w=10u l=1u pre_layout=0
X2 a g c VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=4u l=2u pre_layout=0
X3 a h c VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=10u l=1u pre_layout=0
X4 a g c VSS sg13_lv_nmos ad=1p pd=3u
+ as=2p ps=5u w=6u l=1u pre_layout=0
X5 a b VSS cap_cmim l=5u w=5u
.ends t
"""


def mos(text, name):
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            return dict(w.split("=", 1) for w in line.split()[6:]), line.split()[1:6]
    raise AssertionError(f"{name} not written")


def test_fingers_merged_with_sums_and_the_other_way_round():
    out, fingers, written = mf.merge(NET)
    assert fingers == 5 and written == 3
    p, nodes = mos(out, "X0")
    assert nodes == ["a", "g", "c", "VSS", "sg13_lv_nmos"]
    assert float(p["w"]) == pytest.approx(26e-6)             # X0 + X1 + X4: 10 + 10 + 6
    assert p["ng"] == "3"
    # X1 is drawn c-to-a: its ad (4p, on c) adds to as, its as (8p, on a) to ad
    assert float(p["ad"]) == pytest.approx((1 + 8 + 1) * 1e-12)
    assert float(p["as"]) == pytest.approx((2 + 4 + 2) * 1e-12)
    assert float(p["pd"]) == pytest.approx((3 + 11 + 3) * 1e-6)
    assert float(p["ps"]) == pytest.approx((5 + 7 + 5) * 1e-6)
    assert p["pre_layout"] == "0" and p["l"] == "1u"


def test_other_length_or_gate_not_merged_and_the_rest_kept_in_order():
    out, _, _ = mf.merge(NET)
    names = [line.split()[0] for line in out.splitlines() if line and not line.startswith("*")]
    assert names == [".subckt", "X0", "C1", "X2", "X3", "X5", ".ends"]
    assert float(mos(out, "X2")[0]["w"]) == pytest.approx(4e-6)
    assert mos(out, "X3")[1][1] == "h"


def test_bad_input_fails(tmp_path):
    with pytest.raises(mf.NetlistError):
        mf.merge("X0 a g c VSS sg13_lv_nmos w=1u l=0.13u ad=1x\n")
    with pytest.raises(mf.NetlistError):
        mf.merge("X0 a g c VSS sg13_lv_nmos w=1u\n")
    with pytest.raises(mf.NetlistError):
        mf.merge("X0 a g c VSS sg13_lv_nmos w=1u l=1u m=2\n")
    assert mf.main(["mf", str(tmp_path / "none.spice"), str(tmp_path / "o.spice")]) == 1
    assert mf.main(["mf"]) == 2


def test_number_suffixes():
    assert mf.number("1.9p") == pytest.approx(1.9e-12)
    assert mf.number("4meg") == pytest.approx(4e6)
    assert mf.number("10u") == pytest.approx(1e-5)
    assert mf.number("3") == 3.0
