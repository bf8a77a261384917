"""tools/layout_rules.py on small layouts drawn here: known distances, both orders, missing and garbled input."""
import klayout.db as db
import pytest

from tools import layout_rules as lr


def draw(tmp_path, shapes, name="t.gds"):
    """shapes: [((layer, datatype), (x1, y1, x2, y2) in um)], one top cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for (layer, dt), (x1, y1, x2, y2) in shapes:
        top.shapes(ly.layer(layer, dt)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    ly.write(str(path))
    return str(path)


def nplus(x1, y1, x2, y2):
    return [(lr.ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(lr.ACTIV, (x1, y1, x2, y2)), (lr.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def test_lu_b_long_strip_one_tie(tmp_path):
    # N+ strip from x = 0 to 40 um, tie at its left end (0.5 um gap): the far end lies 40.5 um from the tie's
    # right edge (x = -0.5), which the kit's deck would pass (part of the strip is near the tie)
    path = draw(tmp_path, nplus(0, 0, 40, 1) + tie(-1.5, 0, -0.5, 1))
    worst, area, errors = lr.measure(path)
    assert worst == pytest.approx(40.5, abs=0.1)
    assert area == pytest.approx(40.0, rel=1e-6)
    assert errors == []


def test_lu_b_ties_both_ends(tmp_path):
    path = draw(tmp_path, nplus(0, 0, 40, 1) + tie(-1.5, 0, -0.5, 1) + tie(40.5, 0, 41.5, 1))
    worst, _, _ = lr.measure(path)
    # the middle of the strip: (20, 0) lies 20.5 um from either tie's edge
    assert worst == pytest.approx(20.5, abs=0.05)


def test_lu_b_worst_of_two_areas_both_orders(tmp_path):
    near = nplus(0, 0, 5, 1)              # farthest point 5.5 um from the tie at x = -0.5
    far = nplus(0, 10, 30, 11)            # farthest point (30, 11): hypot(30.5, 10) = 32.10 um
    t = tie(-1.5, 0, -0.5, 1)
    w1, _, _ = lr.measure(draw(tmp_path, near + far + t, "a.gds"))
    w2, _, _ = lr.measure(draw(tmp_path, far + near + t, "b.gds"))
    assert w1 == pytest.approx(32.10, abs=0.1)
    assert w2 == pytest.approx(w1, abs=0.02)


def test_lu_b_nwell_and_psd_not_n_plus(tmp_path):
    # Activ inside NWell and Activ under pSD are not N+ in the p-well: nothing to tie, figure 0
    shapes = nplus(0, 0, 40, 1) + [(lr.NWELL, (-1, -1, 41, 2))] + [(lr.ACTIV, (0, 5, 40, 6)), (lr.PSD, (-1, 4, 41, 7))]
    worst, area, _ = lr.measure(draw(tmp_path, shapes))
    assert area == 0
    assert worst == 0


def test_lu_b_no_tie_fails(tmp_path):
    with pytest.raises(lr.LayoutError):
        lr.measure(draw(tmp_path, nplus(0, 0, 5, 1)))


M1 = lr.WIDE_RULES["Metal1"][0]
M2 = lr.WIDE_RULES["Metal2"][0]
TM2 = lr.WIDE_RULES["TopMetal2"][0]


def test_metal1_wide_space(tmp_path):
    # a 0.4 um line beside a 0.2 um line, 2 um side by side: 0.21 um is short of 0.22, 0.23 is not
    for gap, count in ((0.21, 1), (0.23, 0)):
        shapes = [(M1, (0, 0, 2, 0.4)), (M1, (0, 0.4 + gap, 2, 0.6 + gap))]
        _, _, errors = lr.measure(draw(tmp_path, shapes, f"m1_{gap}.gds"))
        assert len(errors) == count
        if count:
            assert errors[0][0] == "Metal1"
            assert errors[0][1] == pytest.approx(gap, abs=0.002)
            assert errors[0][2] == 0.22


def test_metal1_narrow_or_short_pass(tmp_path):
    # both lines 0.3 um (not wider than 0.3): no wide-line rule; a 0.4 um line beside for only 0.9 um: none
    narrow = [(M1, (0, 0, 2, 0.3)), (M1, (0, 0.51, 2, 0.81))]
    short = [(M1, (0, 0, 0.9, 0.4)), (M1, (0, 0.61, 0.9, 0.81))]
    assert lr.measure(draw(tmp_path, narrow, "n.gds"))[2] == []
    assert lr.measure(draw(tmp_path, short, "s.gds"))[2] == []


def test_metal1_notch_of_one_shape(tmp_path):
    # a U of one shape: two 0.5 um arms 3 um long, 0.2 um apart, joined at the bottom
    shapes = [(M1, (0, 0, 1.2, 0.5)), (M1, (0, 0, 0.5, 3.5)), (M1, (0.7, 0, 1.2, 3.5))]
    _, _, errors = lr.measure(draw(tmp_path, shapes))
    assert len(errors) >= 1
    assert all(e[1] == pytest.approx(0.2, abs=0.002) for e in errors)


def test_metal2_and_wide_run_rule(tmp_path):
    # Metal2: 0.5 um line, 0.23 um gap (short of 0.24); 12 um wide plates 0.5 um apart over 12 um (short of 0.6)
    shapes = [(M2, (0, 0, 2, 0.5)), (M2, (0, 0.73, 2, 0.93))]
    _, _, errors = lr.measure(draw(tmp_path, shapes, "m2.gds"))
    assert [(e[0], e[2]) for e in errors] == [("Metal2", 0.24)]
    plates = [(M2, (0, 0, 12, 12)), (M2, (0, 12.5, 12, 24.5))]
    _, _, errors = lr.measure(draw(tmp_path, plates, "p.gds"))
    assert sorted(e[2] for e in errors) == [0.6]


def test_topmetal2(tmp_path):
    for gap, count in ((4.9, 1), (5.1, 0)):
        shapes = [(TM2, (0, 0, 60, 6)), (TM2, (0, 6 + gap, 60, 12 + gap))]
        _, _, errors = lr.measure(draw(tmp_path, shapes, f"tm2_{gap}.gds"))
        assert len(errors) == count


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(lr.LayoutError):
        lr.measure(str(tmp_path / "none.gds"))
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a layout")
    with pytest.raises(lr.LayoutError):
        lr.measure(str(bad))
    assert lr.main(["layout_rules", str(bad)]) == 1
    assert lr.main(["layout_rules"]) == 2


def test_main_prints_figures(tmp_path, capsys):
    path = draw(tmp_path, nplus(0, 0, 10, 1) + tie(-1.5, 0, -0.5, 1))
    assert lr.main(["layout_rules", path]) == 0
    out = capsys.readouterr().out
    assert "lu_b_worst_um = 10.5" in out
    assert "wide_space_errors = 0" in out


def test_netlist_must_hold_the_top_cell(tmp_path):
    path = draw(tmp_path, nplus(0, 0, 10, 1) + tie(-1.5, 0, -0.5, 1))
    good = tmp_path / "good.spice"
    good.write_text("* x\n.SUBCKT top a b\nR1 a b 1\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text("* x\n.subckt dac a b\nR1 a b 1\n.ends\n")
    assert lr.main(["layout_rules", path, "--netlist", str(good)]) == 0
    assert lr.main(["layout_rules", path, "--netlist", str(other)]) == 1
    assert lr.main(["layout_rules", path, "--netlist", str(tmp_path / "none.spice")]) == 1
