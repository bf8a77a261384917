"""Tests of the bench measurements: known answers, both orders, broken input."""
import pathlib

import numpy as np
import pytest

from tools.adcmeas import codes as C
from tools.adcmeas.wave import WaveError, read_wrdata, rising_edges

VDD = 1.2


def write_table(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def eoc_table(codes, period=64e-6, dt=10e-9):
    """EOC pulses of 500 ns, bits held from each EOC rise to the next."""
    n = int(round((len(codes) * period + 2e-6) / dt))
    t = np.arange(n) * dt
    cols = {"time": t, "v(eoc)": np.zeros(n)}
    for b in range(10):
        cols[f"v(d{b})"] = np.zeros(n)
    for k, code in enumerate(codes):
        t0 = 1e-6 + k * period
        on = (t >= t0) & (t < t0 + 500e-9)
        cols["v(eoc)"][on] = VDD
        hold = t >= t0
        for b in range(10):
            cols[f"v(d{b})"][hold] = VDD * ((code >> b) & 1)
    return cols


def test_read_and_decode_known_codes(tmp_path):
    p = tmp_path / "codes.txt"
    write_table(p, eoc_table([64, 320, 703, 960, 512, 1]))
    tab = read_wrdata(p, need=["v(eoc)", "v(d9)"])
    _, got = C.decode(tab, VDD)
    assert got == [64, 320, 703, 960, 512, 1]   # 512 and 1 catch a swapped bit order


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "c.txt"
    write_table(p, {"time": np.arange(5.0), "v(a)": np.ones(5)})
    with pytest.raises(WaveError):
        read_wrdata(p, need=["v(eoc)"])


def test_garbled_and_nan_rows_fail(tmp_path):
    p = tmp_path / "g.txt"
    p.write_text("time v(eoc)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(WaveError):
        read_wrdata(p)
    p.write_text("time v(eoc)\n0 0\n1e-9 nan\n2e-9 0\n")
    with pytest.raises(WaveError):
        read_wrdata(p)
    p.write_text("time v(eoc)\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(WaveError):
        read_wrdata(p)


def test_record_cut_short_fails(tmp_path):
    # ngspice writes the simulated part of a transient that stopped early
    p = tmp_path / "cut.txt"
    write_table(p, {"time": np.linspace(0, 69.9e-6, 50), "v(eoc)": np.zeros(50)})
    with pytest.raises(WaveError):
        read_wrdata(p, until=77e-6)
    assert read_wrdata(p, until=69.9e-6)["time"][-1] == pytest.approx(69.9e-6)


@pytest.mark.parametrize("post, deck", [
    ("tools/bit_cycle_post.py", "benches/bit_cycle.sp"),
    ("tools/adc_dc_post.py", "benches/adc_codes.inc"),
    ("tools/adc_osr_post.py", "benches/adc_osr.sp"),
    ("tools/integ_step_post.py", "benches/integ_step.sp"),
    ("tools/adc_trim.py", "benches/adc_conv.inc"),
])
def test_stop_time_matches_the_deck(post, deck):
    import re
    root = pathlib.Path(__file__).resolve().parent.parent
    stop = re.search(r"^T_STOP = (\S+)", (root / post).read_text(), re.M).group(1)
    tran = re.search(r"^tran \S+ (\S+)u ", (root / deck).read_text(), re.M).group(1)
    assert float(stop) == pytest.approx(float(tran) * 1e-6)


def test_undecided_bit_fails():
    cols = eoc_table([5])
    cols["v(d2)"][:] = 0.6
    with pytest.raises(WaveError):
        C.decode(cols, VDD)


def test_rising_edge_is_interpolated_and_not_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 0.0])
    assert rising_edges(t, v, 0.25) == pytest.approx([0.25])


def test_fit_removes_offset_and_gain_only():
    ideal = np.array([64, 320, 703, 960])
    assert C.fit_error(ideal, 2 * ideal + 7)[0] == pytest.approx(0, abs=1e-9)
    # a 3 LSB bow at one code: least-squares residuals of [0, 3, 0, 0]
    y = ideal + np.array([0, 3, 0, 0])
    err, _, _ = C.fit_error(ideal, y)
    x = ideal.astype(float)
    g, o = np.polyfit(x, y, 1)
    assert err == pytest.approx(np.max(np.abs(y - o - g * x)))
    assert 1.5 < err < 3.0
    with pytest.raises(ValueError):
        C.fit_error([1, 2], [1, 2])
    with pytest.raises(ValueError):
        C.fit_error([5, 5, 5], [1, 2, 3])


def strobe_table(vals, t0=0.0, vdd=VDD):
    dt = 10e-9
    n = 2000
    t = t0 + np.arange(n) * dt
    st = np.zeros(n)
    vop = np.full(n, 0.55)
    for k, s in enumerate(vals):
        i = 100 + 150 * k
        st[i:i + 25] = vdd
        vop[i - 50:i + 50] = 0.55 + s
    return {"time": t, "v(strobe)": st, "v(xcore.vop)": vop, "v(vrefm)": np.full(n, 0.55)}


def test_width_511_from_strobes():
    lsb = C.LSB_V
    s = np.array([-0.7, 0.3, 0.2, 0.1, 0.2, 0.3, 0.1, 0.2, 0.1, 0.6]) * lsb
    tab = strobe_table(s)
    got = C.strobe_values(tab, VDD, 0, 1)
    assert got == pytest.approx(s, abs=1e-9)
    assert C.width_511(511, got) == pytest.approx(1.3)
    with pytest.raises(ValueError):
        C.width_511(512, got)
    assert C.width_511(510, got) == pytest.approx(1.3)
    with pytest.raises(ValueError):
        C.width_511(509, got)
    with pytest.raises(ValueError):
        C.width_511(511, got[:9])


def test_trim_code_both_orders():
    # width 0.6 LSB at code 4, 1.4 at code 12: 1.0 at code 8
    assert C.trim_code(4, 0.6, 12, 1.4)[0] == 8
    assert C.trim_code(12, 1.4, 4, 0.6)[0] == 8
    # width 1.5 at code 8 and 1.25 at code 12: 1.0 at code 16, clipped to 15
    code, best, slope = C.trim_code(8, 1.5, 12, 1.25)
    assert (code, best) == (15, pytest.approx(16.0)) and slope == pytest.approx(-0.0625)
    with pytest.raises(ValueError):
        C.trim_code(8, 1.0, 8, 1.1)


def test_code_centre():
    assert C.code_centre_v(0) == pytest.approx(0.25 + 0.5 * 0.6 / 1024)
    assert C.code_centre_v(1023) == pytest.approx(0.85 - 0.5 * 0.6 / 1024)


def test_share_ratio_known_and_order():
    tab = strobe_table(np.zeros(10))
    n = tab["time"].size
    tab["v(vrefn)"] = np.full(n, 0.25)
    # C1/C2 = 1.01: A - VREFN = 0.3 * 1.01 / 2.01
    tab["v(xcore.a)"] = np.full(n, 0.25 + 0.3 * 1.01 / 2.01)
    assert C.share_ratio(tab, VDD, 0, 1) == pytest.approx(1.01, rel=1e-9)
    tab["v(xcore.a)"] = np.full(n, 0.25 + 0.3 * 0.99 / 1.99)
    assert C.share_ratio(tab, VDD, 0, 1) == pytest.approx(0.99, rel=1e-9)
    tab["v(xcore.a)"] = np.full(n, 0.6)
    with pytest.raises(WaveError):
        C.share_ratio(tab, VDD, 0, 1)


from tools.adcmeas import cycle as Y


def frame_table(errors_keep, errors_step, code, h=250e-9, dt=5e-9):
    """VOP of ten bit slots with given cycle errors; strobe at h5 of each slot."""
    t0 = 1e-6
    n = int(round((t0 + 10 * 24 * h + 2e-6) / dt))
    t = np.arange(n) * dt
    st = np.zeros(n)
    vop = np.full(n, 0.55)
    level = 0.55
    for j in range(10):
        s0 = t0 + j * 24 * h
        bit = (code >> (9 - j)) & 1
        share = 0.01 / (j + 1)
        on = (t >= s0 + 5 * h) & (t < s0 + 6 * h)
        st[on] = 1.2
        after = t >= s0
        vop[after] = level - share            # share and transfer
        later = t >= s0 + 8 * h
        if bit:
            level = level - share + errors_keep.get(j + 1, 0.0)
        else:
            level = level + errors_step.get(j + 1, 0.0)
        vop[later] = level
    return {"time": t, "v(strobe)": st, "v(xcore.vop)": vop}


def test_bit_cycle_errors_known():
    code = 0b1010101010
    tab = frame_table({3: 12e-6, 9: -25e-6}, {4: 40e-6, 10: -7e-6}, code)
    kept, stepped = Y.bit_cycle_errors(tab, 1.2, code, 0, 1)
    kd, sd = dict(kept), dict(stepped)
    assert sorted(kd) == [1, 3, 5, 7, 9] and sorted(sd) == [2, 4, 6, 8, 10]
    assert kd[3] == pytest.approx(12e-6, abs=1e-9) and kd[9] == pytest.approx(-25e-6, abs=1e-9)
    assert sd[4] == pytest.approx(40e-6, abs=1e-9) and sd[10] == pytest.approx(-7e-6, abs=1e-9)
    assert kd[1] == pytest.approx(0, abs=1e-9)
    assert Y.worst(kept) == (9, pytest.approx(-25e-6, abs=1e-9))
    assert Y.worst(list(reversed(kept)))[0] == 9
    with pytest.raises(ValueError):
        Y.worst([])


def test_bit_cycle_needs_ten_strobes():
    code = 0b1010101010
    tab = frame_table({}, {}, code)
    with pytest.raises(WaveError):
        Y.bit_cycle_errors(tab, 1.2, code, 0, 2e-6)


def test_step_error():
    t = np.linspace(0, 2e-6, 2001)
    tau = 20e-9
    v = 0.3 * (1 - np.exp(-t / tau))
    got = Y.step_error(t, v, 0.0, 200e-9, 1.9e-6)
    assert got == pytest.approx(0.3 * np.exp(-10), rel=1e-2)
    with pytest.raises(ValueError):
        Y.step_error(t, v, 0.0, 200e-9, 100e-9)


def sar_strobes_ks(x_lsb, keep_lsb, step_lsb, scale=1.0):
    """Comparator inputs (in LSB) of an ideal serial-DAC conversion in which
    each slot adds keep_lsb (a kept bit) or step_lsb (a stepped-back one) to
    VOP after its strobe, and bits 2 to 10 weigh `scale` times their ideal.
    x_lsb is VIN - VREFM. Returns (code, strobes in LSB)."""
    r, code, s = x_lsb, 0, []
    for k in range(10):
        v = r if k == 0 else r - scale * 512 / 2 ** k
        s.append(v)
        bit = v >= 0
        code = (code << 1) | bit
        if k == 0:
            r = v if bit else v + 512
        elif bit:
            r = v
        r += keep_lsb if bit else step_lsb
    return code, np.array(s)


def sar_strobes(x_lsb, slot_err_lsb, scale=1.0):
    """Comparator inputs (in LSB) of an ideal serial-DAC conversion in which
    every slot adds slot_err_lsb to VOP after its strobe, whatever the decision,
    and bits 2 to 10 weigh `scale` times their ideal (a C1/C2 error).
    x_lsb is VIN - VREFM. Returns (code, strobes in LSB)."""
    return sar_strobes_ks(x_lsb, slot_err_lsb, slot_err_lsb, scale)


def test_width_sees_errors_equal_in_every_slot():
    # +30 uV (0.051 LSB) after every strobe: code 511 is 1 + 9 * 0.051 wide,
    # which a difference of final residues would read as 1.00.
    d = 30e-6 / C.LSB_V
    code, s = sar_strobes(-0.5, d)
    assert code == 511
    assert C.width_511(code, s * C.LSB_V) == pytest.approx(1 + 9 * d, abs=1e-9)
    code, s = sar_strobes(-1.3, d)          # still 511, same width
    assert code == 511 and C.width_511(code, s * C.LSB_V) == pytest.approx(1 + 9 * d)
    code, s = sar_strobes(-1.5, d)          # below the start of 511
    assert code == 510
    code, s = sar_strobes(-0.5, 0.0)
    assert C.width_511(code, s * C.LSB_V) == pytest.approx(1.0)


from tools import adc_trim


def model_conv(offset_v, slot_err_v=0.0, calls=None, scale=1.0):
    """A conversion of the charge-level model with a comparator offset: the
    comparator decides against VREFM + offset, the strobes are read against
    VREFM."""
    def conv(vin, trim):
        if calls is not None:
            calls.append(vin)
        x = (vin - 0.55 - offset_v) / C.LSB_V
        code, s = sar_strobes(x, slot_err_v / C.LSB_V, scale)
        return code, (s * C.LSB_V) + offset_v
    return conv


@pytest.mark.parametrize("offset_mv", [10.0, -10.0, 0.0, 0.2, 1.0])
def test_midscale_search_with_planted_comparator_offset(offset_mv):
    # a comparator offset of 10 mV (17 LSB) puts the nominal input near code 494
    # or 528; the search must still end on 511 and read its width.
    calls = []
    w, t512 = adc_trim.midscale_width(8, model_conv(offset_mv * 1e-3, 30e-6, calls))
    assert w == pytest.approx(1 + 9 * 30e-6 / C.LSB_V, abs=1e-6)
    assert len(calls) <= 4
    # T512 is VREFM + offset in this model; the estimate is within half the code
    assert abs(t512 - (0.55 + offset_mv * 1e-3)) <= 0.5 * C.LSB_V * (1 + w)


def trim_conv(offset_v, calls):
    """model_conv whose slot error follows the trim code, as C1/C2 does on
    transistors: T512 stays, T511 moves, code 511 is 1.9 LSB wide at code 8
    and 0.1 LSB at code 12."""
    def conv(vin, trim):
        calls.append((vin, trim))
        return model_conv(offset_v, (10 - trim) * 0.05 * C.LSB_V)(vin, trim)
    return conv


OFFSETS_MV = [-5.0, -3.1, -1.7, -0.4, 0.0, 0.3, 1.2, 2.6, 4.4]


def test_later_searches_start_from_t512():
    placed = nominal = 0
    for off in OFFSETS_MV:
        calls = []
        conv = trim_conv(off * 1e-3, calls)
        w8, t8 = adc_trim.midscale_width(8, conv)
        assert w8 == pytest.approx(1.9, abs=1e-6)
        n8 = len(calls)
        w12, t12 = adc_trim.midscale_width(12, conv, start=adc_trim.start_for(t8, 0.5))
        assert w12 == pytest.approx(0.1, abs=1e-6)
        w10, _ = adc_trim.midscale_width(10, conv, start=adc_trim.start_for(0.5 * (t8 + t12), 1.0))
        assert w10 == pytest.approx(1.0, abs=1e-6)
        placed += len(calls) - n8
        calls.clear()
        for code, w in ((12, 0.1), (10, 1.0)):     # both from the nominal centre
            assert adc_trim.midscale_width(code, conv)[0] == pytest.approx(w, abs=1e-6)
        nominal += len(calls)
    assert placed < nominal


def test_t512_from_and_start_for():
    lsb = C.LSB_V
    assert adc_trim.t512_from(511, 0.5, 2.0) == pytest.approx(0.5 + 1.0 * lsb)
    assert adc_trim.t512_from(510, 0.5, 2.0) == pytest.approx(0.5 + 2.5 * lsb)
    assert adc_trim.t512_from(511, 0.5, 0.2) == pytest.approx(0.5 + 0.1 * lsb)
    with pytest.raises(ValueError):
        adc_trim.t512_from(512, 0.5, 1.0)
    assert adc_trim.start_for(0.6, 1.0) == pytest.approx(0.6 - lsb)
    assert adc_trim.start_for(0.6, 0.5) == pytest.approx(0.6 - 0.75 * lsb)



def test_midscale_search_fails_when_511_is_missing():
    def conv(vin, trim):      # a converter with codes 510 and 511 missing
        code = 509 if vin < 0.55 else 512
        s = np.full(10, -0.1 * C.LSB_V if code < 512 else 0.1 * C.LSB_V)
        return code, s
    with pytest.raises(adc_trim.MissingCodes) as err:
        adc_trim.midscale_width(8, conv)
    assert 0.55 <= err.value.t512 < 0.55 + 0.5 * C.LSB_V


def test_search_without_a_bracket_fails_plainly():
    def conv(vin, trim):      # always below: no pair of codes brackets 511
        return 300, np.full(10, -0.1 * C.LSB_V)
    with pytest.raises(adc_trim.SearchError) as err:
        adc_trim.midscale_width(8, conv)
    assert not isinstance(err.value, adc_trim.MissingCodes)


def width_conv(width_of, calls, offset_v=1.3e-3):
    """model_conv whose code 511 is width_of(trim) LSB wide, as a C1/C2 error
    gives it: bits 2 to 10 weigh 1 - (w - 1)/511 of their ideal. Down to
    about -1 LSB the search still meets code 510 and reads the width; below
    that codes 510 and 511 are missing."""
    def conv(vin, trim):
        calls.append((vin, trim))
        return model_conv(offset_v, scale=1.0 - (width_of(trim) - 1.0) / 511)(vin, trim)
    return conv


@pytest.mark.parametrize("width_of, pair, missing, code", [
    (lambda t: 1 + 0.45 * (10 - t), (8, 10), [], 10),        # typical: 1.9 LSB at 8, the second code is the best
    (lambda t: 1 + 0.9 * (9 - t), (8, 10), [], 9),           # steeper than SLOPE: the line picks 9
    (lambda t: 1 + 0.7 * (3.6 - t), (2, 4), [8], 4),         # missing at 8 (-2.1 LSB): straight to the estimate's code
    (lambda t: 1 + 0.9 * (5 - t), (3, 7), [8], 5),           # missing at 8 (-1.7 LSB), 3 wide
    (lambda t: 1 + 1.6 * (9 - t), (8, 9), [11], 9),          # the code SLOPE picks (11) has no 511: halfway back
])
def test_pick_codes(width_of, pair, missing, code):
    calls = []
    conv = width_conv(width_of, calls)
    got, miss, _ = adc_trim.pick_codes(lambda c, start: adc_trim.midscale_width(c, conv, start=start))
    (a, w_a, _), (b, w_b, _) = got
    assert (a, b) == pair and miss == missing
    assert w_a == pytest.approx(width_of(a), abs=1e-6)
    assert w_b == pytest.approx(width_of(b), abs=1e-6)
    assert C.trim_code(a, w_a, b, w_b)[0] == code


def test_pick_codes_fails_when_no_second_code_has_511():
    # readable only at 8 and below: 12, 10 and 9 have no 511; neither way loops
    calls = []
    conv = width_conv(lambda t: 1.9 if t <= 8 else -2.0, calls)
    with pytest.raises(adc_trim.SearchError):
        adc_trim.pick_codes(lambda c, start: adc_trim.midscale_width(c, conv, start=start))
    assert sorted({t for _, t in calls}) == [8, 9, 10]
    calls.clear()
    conv = width_conv(lambda t: 0.2 if t >= 8 else -2.0, calls)     # below: 6 and 7 missing
    with pytest.raises(adc_trim.SearchError):
        adc_trim.pick_codes(lambda c, start: adc_trim.midscale_width(c, conv, start=start))
    assert sorted({t for _, t in calls}) == [6, 7, 8]


@pytest.mark.parametrize("a, w_a, b", [
    (8, 1.9, 10), (8, 0.1, 6),        # both directions: wide goes up, narrow goes down
    (8, 2.2, 10), (8, 2.3, 11),       # rounding of 2 (w - 1)
    (8, 1.1, 9), (8, 0.9, 7),         # already near 1: one code, on the side of 1 LSB
    (14, 4.0, 15), (1, -1.0, 0),      # clamped to the range
    (15, 1.1, 14), (0, 0.9, 1),       # at an end, one code inwards
])
def test_second_code(a, w_a, b):
    assert adc_trim.second_code(a, w_a) == b


def test_pick_codes_needs_no_check_where_the_slope_is_nominal():
    # 2.1 LSB at 8 and SLOPE's 0.5 LSB a code: the second code (10, at 1.1 LSB) is
    # the line's choice, so only the searches of 8 and 10 are run
    calls = []
    conv = width_conv(lambda t: 1 + 0.5 * (10.2 - t), calls)
    got, _, _ = adc_trim.pick_codes(lambda c, start: adc_trim.midscale_width(c, conv, start=start))
    (a, w_a, _), (b, w_b, _) = got
    assert (a, b) == (8, 10)
    assert C.trim_code(a, w_a, b, w_b)[0] == 10
    assert sorted({t for _, t in calls}) == [8, 10]
    assert sum(1 for _, t in calls if t == 10) == 1      # the second search lands at once


def test_pick_codes_fails_when_no_code_has_511():
    calls = []
    conv = width_conv(lambda t: -2.0, calls)
    with pytest.raises(adc_trim.MissingCodes):
        adc_trim.pick_codes(lambda c, start: adc_trim.midscale_width(c, conv, start=start))
    assert sorted({t for _, t in calls}) == [0, 2, 8]


def test_inline_expands_root_includes(tmp_path, monkeypatch):
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "inner.inc").write_text("R1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "b" / "outer.inc").write_text("* outer\n.include $ROOT/b/inner.inc\nC1 a 0 1p\n")
    monkeypatch.setattr(adc_trim, "ROOT", str(tmp_path))
    text = adc_trim.inline(str(tmp_path / "b" / "outer.inc"))
    assert "R1 a b 1k" in text and "C1 a 0 1p" in text and ".include" not in text
    assert f'"{tmp_path}/x.vvp"' in text
    with pytest.raises(OSError):
        adc_trim.inline(str(tmp_path / "b" / "none.inc"))


def test_strobe_steps_file_is_current_and_on_the_strobes():
    from tools import gen_strobe_steps as G
    root = pathlib.Path(__file__).resolve().parent.parent
    assert (root / "benches/strobe_steps.inc").read_text() == G.render()
    assert (root / "benches/cmp_steps.inc").read_text() == G.render_cmp()
    st = G.strobe_times()
    # first strobe: frame 0 at 12.25 us, bit slot 1 starts at h16, strobe at its h5
    assert st[0] == pytest.approx(17.5e-6)
    assert st[1] - st[0] == pytest.approx(6e-6)          # one bit slot, 24 h
    assert st[10] - st[0] == pytest.approx(64e-6)        # one frame
    assert len(st) == 160
    t = [c[0] for c in G.corners()]
    assert all(b > a for a, b in zip(t, t[1:]))          # ngspice needs rising times


def test_cmp_steps_cover_both_comparator_benches():
    from tools import gen_strobe_steps as G
    root = pathlib.Path(__file__).resolve().parent.parent
    import re
    # cmp_offset: the second strobe of a trial (VCLK's delay plus one period)
    off = (root / "benches/cmp_offset.sp").read_text()
    d, per = re.search(r"VCLK clks 0 PULSE\(0 \{vdd\} (\S+)u 2n 2n 248n (\S+)u\)", off).groups()
    assert any(t == pytest.approx((float(d) + float(per)) * 1e-6) for t in G.CMP_TIMES)
    # cmp_delay: t0 + k tp for its eight strobes
    dl = (root / "benches/cmp_delay.sp").read_text()
    tp, t0 = re.search(r"\.param tp=(\S+)u t0=(\S+)u", dl).groups()
    for k in range(8):
        assert any(t == pytest.approx((float(t0) + k * float(tp)) * 1e-6) for t in G.CMP_TIMES)
    c = [p[0] for p in G.corners(G.CMP_TIMES, G.CMP_WINDOW_S, G.CMP_SHIFT_S)]
    # no corner within 50 ps of a strobe's own edges (the CLK source's corners, 2 ns edges)
    for t in G.CMP_TIMES:
        assert min(abs(x - e) for x in c[1:] for e in (t, t + 2e-9)) > 50e-12
    assert all(b > a for a, b in zip(c, c[1:]))


def integ_table(errs_mv, frames=None):
    """pm, p3 and VOP of integ_step: a phiM edge in each frame and a step-back (phi3 at h8) in frame 1;
    each step settles to within errs_mv[k] 200 ns after its edge and exactly 5 h later."""
    from tools import integ_step_post as P
    frames = frames or P.FRAMES
    dt = 1e-9
    t = np.arange(0, P.T_STOP + dt / 2, dt)
    pm, p3, vop = np.zeros_like(t), np.zeros_like(t), np.full_like(t, 0.55)
    edges = [frames[0][0] + 4e-6, frames[1][0] + 4e-6]
    for e in edges:
        pm[(t >= e) & (t < e + 7 * 250e-9)] = VDD
    b = edges[1] + 8 * 250e-9
    p3[(t >= b) & (t < b + 12 * 250e-9)] = VDD
    # steps: +0.3 V in frame 0, -0.3 V in frame 1, +0.3 V at the step-back; each decays linearly to 0
    # between 200 ns and 400 ns after its edge, so the error at 200 ns is exactly errs_mv[k]
    for k, (e, dv) in enumerate(((edges[0], 0.3), (edges[1], -0.3), (b, 0.3))):
        after = t >= e
        vop[after] += dv
        tail = np.clip((e + 400e-9 - t) / 200e-9, 0.0, None) * errs_mv[k] * 1e-3
        tail[t < e + 200e-9] = errs_mv[k] * 1e-3
        vop[after] += tail[after]
    return {"time": t, "v(pm)": pm, "v(p3)": p3, "v(xcore.vop)": vop}


@pytest.mark.parametrize("errs, worst", [((0.10, 0.20, 0.05), 0.20), ((0.20, 0.05, 0.10), 0.20),
                                         ((0.01, 0.02, 0.30), 0.30)])
def test_integ_step_reads_the_worst_step(capsys, errs, worst):
    from tools import integ_step_post as P
    P.report(integ_table(errs), VDD)
    out = capsys.readouterr().out
    assert f"err_mv = {worst:.4f}" in out


def test_integ_step_needs_the_step_back():
    from tools import integ_step_post as P
    tab = integ_table((0.1, 0.1, 0.1))
    tab["v(p3)"][:] = 0.0            # MSB of frame 1 kept: no step-back to read
    with pytest.raises(WaveError):
        P.report(tab, VDD)



@pytest.mark.parametrize("x_lsb", [-0.5, -1.3, -1.6, -3.2, -6.4, -20.0, -100.0])
def test_width_estimate_from_any_code_below_512(x_lsb):
    # no slot charge: the estimate reads the exact width from any code 384..511
    code, s = sar_strobes(x_lsb, 0.0)
    assert 384 <= code <= 511
    assert C.width_511_estimate(code, s * C.LSB_V) == pytest.approx(1.0, abs=1e-9)
    # charge d after every strobe: exact on 510 and 511, off by at most d for
    # each bit stepped back (their charge it cannot tell from a kept bit's)
    d = 30e-6 / C.LSB_V
    code, s = sar_strobes(x_lsb, d)
    stepped = sum(1 for k in range(1, 10) if not (code >> (9 - k)) & 1)
    est = C.width_511_estimate(code, s * C.LSB_V)
    if code in (510, 511):
        assert est == pytest.approx(C.width_511(code, s * C.LSB_V), abs=1e-9)
    assert abs(est - (1 + 9 * d)) <= stepped * d + 1e-9


@pytest.mark.parametrize("scale, width", [(0.995, 3.555), (1.005, -1.555)])
def test_width_estimate_sees_wide_and_missing_code_511(scale, width):
    # bit weights 0.5 % short widen code 511 to 512 - 0.995 * 511 LSB; 0.5 %
    # long leave it -1.555 LSB (510 and 511 missing); a conversion near 505
    # shows either
    code, s = sar_strobes(-5.5, 0.0, scale)
    assert 384 <= code < 510
    assert C.width_511_estimate(code, s * C.LSB_V) == pytest.approx(width, abs=1e-3)


def test_width_estimate_needs_msb_0_and_bit_2():
    s = np.zeros(10)
    for code in (512, 383, 700):
        with pytest.raises(ValueError):
            C.width_511_estimate(code, s)
    with pytest.raises(ValueError):
        C.width_511_estimate(505, np.zeros(9))


@pytest.mark.parametrize("offset_mv", [-5.0, 0.0, 2.0])
def test_t512_estimate_within_a_code(offset_mv):
    conv = model_conv(offset_mv * 1e-3)
    for vin in (0.5462, 0.5489, 0.5512):
        code, s = conv(vin, 8)
        if code >= 512 or code == 0:
            continue
        t = C.t512_estimate(code, s, vin)
        assert abs(t - (0.55 + offset_mv * 1e-3)) < 1.0 * C.LSB_V
    with pytest.raises(ValueError):
        C.t512_estimate(512, np.zeros(10), 0.55)


def test_missing_codes_found_from_the_first_conversion():
    # code 511 -2.3 LSB wide: one conversion below 510 is enough to say so, and
    # the next code is the one that SLOPE puts near 1 LSB
    calls = []
    conv = width_conv(lambda t: 1 + 0.5 * (1.4 - t), calls)
    with pytest.raises(adc_trim.MissingCodes) as err:
        adc_trim.midscale_width(8, conv)
    assert len(calls) == 1
    assert err.value.width == pytest.approx(-2.3, abs=1e-6)
    calls.clear()
    got, miss, _ = adc_trim.pick_codes(lambda c, start: adc_trim.midscale_width(c, conv, start=start))
    assert miss == [8] and got[0][0] == 1


def test_first_width_from_one_conversion_below_510():
    # comparator 5 mV high: the nominal input gives about 502; the first code's
    # width (1.9 LSB) comes from that conversion's strobes, not from a search
    calls = []
    conv = width_conv(lambda t: 1 + 0.45 * (10 - t), calls, offset_v=5e-3)
    w, t512, exact = adc_trim.first_width(8, conv)
    assert len(calls) == 1 and not exact
    assert w == pytest.approx(1.9, abs=1e-3)
    assert abs(t512 - 0.555) < C.LSB_V
    calls.clear()
    got, miss, exact = adc_trim.pick_codes(
        lambda c, start: adc_trim.midscale_width(c, conv, start=start),
        first_at=lambda c, start: adc_trim.first_width(c, conv, start=start))
    (a, w_a, _), (b, w_b, _) = got
    assert (a, b) == (8, 10) and not exact and miss == []
    assert w_b == pytest.approx(1.0, abs=1e-6)
    assert sum(1 for _, t in calls if t == 8) == 1


def test_first_width_searches_above_511():
    # comparator 10 mV low: the nominal input gives about 528 (MSB 1, no
    # estimate); the search lands on 510 or 511 and the width is exact
    calls = []
    conv = width_conv(lambda t: 1 + 0.45 * (10 - t), calls, offset_v=-10e-3)
    w, _, exact = adc_trim.first_width(8, conv)
    assert exact and w == pytest.approx(1.9, abs=1e-6)
    assert calls[0][0] == pytest.approx(float(C.code_centre_v(511)))
    assert len(calls) >= 2


def stand_in_ngspice(tmp_path, monkeypatch, fails):
    """An 'ngspice' on PATH that records each deck and fails (exit 1) as told."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(f"""#!/bin/sh
echo "$2" >> "{tmp_path}/decks.txt"
if [ {int(fails)} = 1 ]; then echo "doAnalyses: TRAN:  Timestep too small"; exit 1; fi
echo "done"
""")
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:" + __import__("os").environ["PATH"])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "body.inc").write_text("* body\n")
    monkeypatch.setattr(adc_trim, "ROOT", str(tmp_path))
    monkeypatch.setattr(adc_trim, "RUN", str(tmp_path / "run"))


def test_run_deck_writes_header_params_and_body(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, fails=False)
    folder = adc_trim.run_deck("conv01", "t", ".param a = 1\n", "body.inc")
    deck = (pathlib.Path(folder) / "run.sp").read_text()
    assert ".include " + str(tmp_path / "h.spice") in deck and ".param a = 1" in deck
    assert "* body" in deck and deck.rstrip().endswith(".end")
    assert len((tmp_path / "decks.txt").read_text().split()) == 1


def test_run_deck_fails_when_ngspice_fails(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, fails=True)
    with pytest.raises(SystemExit):
        adc_trim.run_deck("conv01", "t", "", "body.inc")


@pytest.mark.parametrize("keep,step", [(0.04, 0.02), (0.02, 0.04)])
def test_width_512_reads_the_charge_of_every_slot(keep, step):
    # R17: code 512 is 1 - (e_k + 8 e_s) wide, code 511 1 + e_s + 8 e_k; swapping the two errors tells them apart
    for x in (0.5, 1.5 - 9 * max(keep, step)):
        code, s = sar_strobes_ks(x, keep, step)
        assert code in (512, 513)
        assert C.width_512(code, s * C.LSB_V) == pytest.approx(1 - (keep + 8 * step), abs=1e-9)
    code, s = sar_strobes_ks(-0.5, keep, step)
    assert code == 511
    assert C.width_511(code, s * C.LSB_V) == pytest.approx(1 + step + 8 * keep, abs=1e-9)


def test_width_512_needs_its_codes_and_ten_strobes():
    code, s = sar_strobes_ks(0.5, 0.0, 0.0)
    assert C.width_512(code, s * C.LSB_V) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        C.width_512(511, s * C.LSB_V)
    with pytest.raises(ValueError):
        C.width_512(512, s[:9] * C.LSB_V)


def ks_conv(offset_v, keep_v, step_v, scale=1.0, calls=None):
    def conv(vin, trim):
        if calls is not None:
            calls.append(vin)
        x = (vin - 0.55 - offset_v) / C.LSB_V
        code, s = sar_strobes_ks(x, keep_v / C.LSB_V, step_v / C.LSB_V, scale)
        return code, s * C.LSB_V + offset_v
    return conv


@pytest.mark.parametrize("offset_mv", [4.4, -3.1, 0.0])
def test_trimmed_511_leaves_512_short(offset_mv):
    # 30 uV planted in every slot; C1/C2 (scale) set so that code 511 reads 1.00 LSB, as a trim leaves it:
    # code 512 still reads 1 - 9 x 0.051 = 0.54 LSB, and the midscale DNL is 0.46 LSB, not 0
    e = 30e-6
    d = e / C.LSB_V
    scale = 1.0 + 9 * d / 511            # bits 2..10 (511 LSB in all) long by the charge of nine slots
    conv = ks_conv(offset_mv * 1e-3, e, e, scale)
    w511, t512 = adc_trim.midscale_width(8, conv)
    assert w511 == pytest.approx(1.0, abs=0.01)
    calls = []
    w512 = adc_trim.width_512_at(8, t512, ks_conv(offset_mv * 1e-3, e, e, scale, calls))
    assert w512 == pytest.approx(1 - 9 * d, abs=0.01)
    assert len(calls) <= 3
    assert adc_trim.dnl_mid(w511, w512) == pytest.approx(9 * d, abs=0.01)


def test_dnl_mid_is_the_worse_in_both_orders():
    assert adc_trim.dnl_mid(1.1, 0.6) == pytest.approx(0.4)
    assert adc_trim.dnl_mid(0.6, 1.1) == pytest.approx(0.4)
    assert adc_trim.dnl_mid(1.3, 1.0) == pytest.approx(0.3)


def test_width_512_search_fails_when_512_and_513_are_missing():
    def conv(vin, trim):          # codes 512 and 513 missing: 511 below T, 514 above
        return (511 if vin < 0.55 else 514), np.zeros(10)
    with pytest.raises(adc_trim.MissingCodes):
        adc_trim.width_512_at(8, 0.5499, conv)

    def below(vin, trim):
        return 300, np.zeros(10)
    with pytest.raises(adc_trim.SearchError):
        adc_trim.width_512_at(8, 0.55, below)
