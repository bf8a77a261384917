"""Tests of the residue-carry measurement (bench osr_carry, R18)."""
import pathlib
import re

import numpy as np
import pytest

from tools.adcmeas import carry as K
from tools.adcmeas.wave import WaveError, read_wrdata

from tests.test_adcmeas import write_table

VDD = 1.2
H = 250e-9
FRAME0 = 12.25e-6
STOP = 146e-6
X = 0.305           # what the sampling slot and the MSB transfer add to VOP - VREFM
D = 0.2994          # charge of the ten kept slots, on VOP
D1_EXTRA = 300e-6   # frame 1 takes this much more (as it did before the phi2 clearing cycle)


def model(lam, r0=0.0):
    """MSB strobe values V1..V3 and end residues R1, R2 of three frames in
    which CF carries lam of the residue, frame 1 taking D1_EXTRA more."""
    v, r, prev = [], [], r0
    for k in range(3):
        vk = X + lam * prev
        prev = vk - D - (D1_EXTRA if k == 0 else 0.0)
        v.append(vk)
        r.append(prev)
    return v, r[:2]


def carry_table(lam, codes=(1023, 1023), stop=STOP, dt=10e-9, msb=None, ends=None, strobes=10):
    """Three frames of the sequence: strobes at h5 of each bit slot, VOP at
    the MSB value from the transfer to the second share and at the residue
    over the last slot's C2 reset to the frame's end, EOC and bits at cycle
    127 of frames 1 and 2. msb and ends override the model's values."""
    mv, mr = model(lam)
    msb = mv if msb is None else msb
    ends = mr if ends is None else ends
    n = int(round(stop / dt)) + 1
    t = np.arange(n) * dt
    cols = {"time": t, "v(eoc)": np.zeros(n), "v(strobe)": np.zeros(n),
            "v(xcore.vop)": np.full(n, 0.55), "v(vrefm)": np.full(n, 0.55)}
    for b in range(10):
        cols[f"v(d{b})"] = np.zeros(n)
    for k in range(3):
        f0 = FRAME0 + k * K.FRAME_S
        for j in range(strobes if k < 2 else 10):
            ts = f0 + (21 + 24 * j) * H
            cols["v(strobe)"][(t >= ts) & (t < ts + H)] = VDD
        cols["v(xcore.vop)"][(t >= f0 + 16 * H) & (t < f0 + 40 * H)] = 0.55 + msb[k]
        # slots 2..10: VOP steps down towards the residue
        for j in range(1, 10):
            s0 = f0 + (16 + 24 * j) * H
            cols["v(xcore.vop)"][(t >= s0) & (t < s0 + 24 * H)] = 0.55 + msb[k] * 2.0 ** -j
        if k < 2:
            cols["v(xcore.vop)"][(t >= f0 + 240 * H) & (t < f0 + 256 * H)] = 0.55 + ends[k]
        if k < len(codes):
            te = f0 + 127 * 2 * H
            cols["v(eoc)"][(t >= te) & (t < te + 2 * H)] = VDD
            for b in range(10):
                cols[f"v(d{b})"][t >= te] = VDD * ((codes[k] >> b) & 1)
    return cols


def read(p):
    return read_wrdata(p, until=STOP)


@pytest.mark.parametrize("lam", [0.95, 0.99])
def test_known_fraction(tmp_path, lam):
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(lam))
    codes, v, r, frac = K.measure(read(p), VDD, FRAME0)
    mv, mr = model(lam)
    assert codes == [1023, 1023]
    assert v == pytest.approx(mv, abs=1e-9) and r == pytest.approx(mr, abs=1e-9)
    assert frac == pytest.approx(lam, abs=1e-6)
    # R18's ratio reads frame 1's extra charge as carry: above lam here
    assert (v[2] - v[1]) / (v[1] - v[0]) > lam + 0.04


def test_fraction_independent_of_start():
    for r0 in (0.0, 0.004, -0.003):
        v, r = model(0.97, r0)
        assert K.carried_fraction(v, r) == pytest.approx(0.97)


def test_wrong_frame_order_fails():
    v, r = model(0.95)
    assert K.carried_fraction(v, r) == pytest.approx(0.95)
    with pytest.raises(ValueError):
        K.carried_fraction(v[::-1], r[::-1])          # V2 - V1 and R2 - R1 negative
    with pytest.raises(ValueError):
        K.carried_fraction(v, r[::-1])                # residues swapped
    with pytest.raises(ValueError):
        K.carried_fraction([v[1], v[0], v[2]], r)     # frames 1 and 2 swapped
    assert K.carried_fraction([v[0], v[2], v[1]], r) < 0   # frames 2 and 3 swapped
    for order in ([1, 2, 0], [2, 0, 1]):
        try:
            got = K.carried_fraction([v[i] for i in order], r)
        except ValueError:
            continue
        assert got < 0.98


def test_falling_record_fails(tmp_path):
    # MSB values and residues that fall from frame to frame must not pass
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(0.95, msb=[0.3160, 0.3108, 0.3050], ends=[0.0116, 0.0058]))
    with pytest.raises(ValueError):
        K.measure(read(p), VDD, FRAME0)


def test_no_carry_fails():
    # CF reset each frame: the residue does not grow, no fraction to read
    with pytest.raises(ValueError):
        K.carried_fraction([0.305, 0.3050010, 0.3050025], [0.0058, 0.0058004])
    with pytest.raises(ValueError):
        K.carried_fraction([0.305, 0.3054, 0.3058], [0.0058, 0.0062])     # 0.4 mV: under the floor
    with pytest.raises(ValueError):
        K.carried_fraction([0.305, 0.311], [0.0058, 0.0116])
    with pytest.raises(ValueError):
        K.carried_fraction([0.305, 0.311, 0.317], [0.0058])


def test_frame_not_at_full_code_fails(tmp_path):
    p = tmp_path / "carry.txt"
    for codes in ((1022, 1023), (1023, 511), (511, 1023), (1023,)):
        write_table(p, carry_table(0.99, codes=codes))
        with pytest.raises(ValueError):
            K.measure(read(p), VDD, FRAME0)


def test_frame3_decision_zero_fails(tmp_path):
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(0.99, msb=[0.305, 0.310, -0.001]))
    with pytest.raises(ValueError):
        K.measure(read(p), VDD, FRAME0)


def test_missing_frame3_strobe_fails(tmp_path):
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(0.99, stop=145e-6))
    with pytest.raises(WaveError):
        K.measure(read_wrdata(p), VDD, FRAME0)


def test_short_frame_fails(tmp_path):
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(0.99, strobes=9))
    with pytest.raises(WaveError):
        K.measure(read(p), VDD, FRAME0)


def test_strobe_off_its_time_fails(tmp_path):
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(0.99))
    with pytest.raises(WaveError):
        K.measure(read(p), VDD, FRAME0 + 2 * H)


def test_record_cut_short_fails(tmp_path):
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(0.99, stop=120e-6))
    with pytest.raises(WaveError):
        read(p)


def test_missing_column_fails(tmp_path):
    p = tmp_path / "carry.txt"
    cols = carry_table(0.99)
    del cols["v(vrefm)"]
    write_table(p, cols)
    need = ["v(eoc)", "v(strobe)", "v(xcore.vop)", "v(vrefm)"]
    with pytest.raises(WaveError):
        read_wrdata(p, need=need, until=STOP)
    with pytest.raises(KeyError):
        K.measure(read(p), VDD, FRAME0)


def test_garbled_text_fails(tmp_path):
    p = tmp_path / "carry.txt"
    write_table(p, carry_table(0.99))
    lines = p.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        read(p)
    p.write_text("osr_carry: simulation interrupted\n")
    with pytest.raises(WaveError):
        read(p)


def test_post_step_prints_and_fails(tmp_path, monkeypatch, capsys):
    from tools import osr_carry_post as P
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "carry.txt", carry_table(0.95))
    P.main()
    out = capsys.readouterr().out
    got = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert float(got["carry_frac"]) == pytest.approx(0.95, abs=1e-4)
    assert got["code1"] == got["code2"] == "1023" and got["msb3"] == "1"
    assert float(got["v1_uv"]) == pytest.approx(X * 1e6, abs=0.1)
    assert float(got["r1_uv"]) == pytest.approx((X - D - D1_EXTRA) * 1e6, abs=0.1)
    write_table(tmp_path / "carry.txt", carry_table(0.95, codes=(1023, 1000)))
    with pytest.raises(SystemExit) as exc:
        P.main()
    assert exc.value.code and "1000" in str(exc.value.code)
    (tmp_path / "carry.txt").unlink()
    with pytest.raises(SystemExit) as exc:
        P.main()
    assert exc.value.code


def test_stop_time_matches_the_deck():
    from tools import osr_carry_post as P
    root = pathlib.Path(__file__).resolve().parent.parent
    deck = (root / "benches/osr_carry.sp").read_text()
    tran = re.search(r"^tran \S+ (\S+)u ", deck, re.M).group(1)
    assert P.T_STOP == pytest.approx(float(tran) * 1e-6)
    assert P.T_STOP == pytest.approx(STOP)
    # shortly after frame 3's MSB strobe, before its EOC
    msb3 = P.FRAME0_S + 2 * K.FRAME_S + K.MSB_STROBE_H * H
    assert msb3 < P.T_STOP < msb3 + 2e-6
