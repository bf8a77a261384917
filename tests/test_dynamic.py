"""Tests of the model bench's measurements (tools/adcmeas/dynamic.py)."""
import numpy as np
import pytest

from tools.adcmeas import dynamic as D

N = 4096
LSB = 0.6 / 1024


def quantise(x):
    """Ideal 10-bit codes of inputs x in LSB (0 to 1024)."""
    return np.clip(np.floor(x), 0, 1023).astype(int)


def sine(bin_, amp_lsb=362.0, noise_lsb=0.0, seed=3):
    n = np.arange(N)
    x = 512.0 + amp_lsb * np.sin(2 * np.pi * bin_ * n / N)
    x += np.random.default_rng(seed).normal(0.0, noise_lsb, N)
    return quantise(x)


def test_sndr_of_a_known_sine():
    # -3 dBFS with 1 LSB rms of added noise: noise power 1 + 1/12 LSB^2, signal 362^2/2
    want = 10 * np.log10(362.0 ** 2 / 2 / (1.0 + 1.0 / 12))
    got = D.sndr_db(sine(1031, noise_lsb=1.0), 1031)
    assert got == pytest.approx(want, abs=0.3)
    # a factor of 2 in the noise moves it by 6 dB: the measure must see it
    got2 = D.sndr_db(sine(1031, noise_lsb=2.0), 1031)
    assert got - got2 == pytest.approx(10 * np.log10((4 + 1 / 12) / (1 + 1 / 12)), abs=0.4)


def test_sndr_band_keeps_only_in_band_noise():
    # noise confined above the band does not count in the band; in the full band it does
    n = np.arange(N)
    x = 512.0 + 362.0 * np.sin(2 * np.pi * 17 * n / N) + 20.0 * np.sin(2 * np.pi * 1500 * n / N)
    c = quantise(x)
    assert D.sndr_db(c, 17, band_bin=64) > 70.0
    assert D.sndr_db(c, 17) < 30.0


def test_sndr_wrong_bin_reads_low():
    c = sine(1031, noise_lsb=0.5)
    assert D.sndr_db(c, 1029) < 0.0


@pytest.mark.parametrize("bad", [[], [1.5] * 100, [np.nan] * 100, [2000] * 100, [-1] * 100])
def test_sndr_garbled_record_fails(bad):
    with pytest.raises(ValueError):
        D.sndr_db(bad, 3)


def test_sndr_bin_outside_band_fails():
    with pytest.raises(ValueError):
        D.sndr_db(sine(1031), 100, band_bin=64)


def ramp(per_lsb=8, width=None):
    """Codes of a ramp of per_lsb inputs an LSB; width maps code -> width (LSB) to plant."""
    edges = np.arange(1025, dtype=float)
    if width:
        w = np.ones(1024)
        for code, wc in width.items():
            w[code] = wc
        edges = np.concatenate([[0.0], np.cumsum(w)])
        edges *= 1024.0 / edges[-1]
    x = np.arange(-2.0, 1026.0, 1.0 / per_lsb)
    return np.clip(np.searchsorted(edges, x, side="right") - 1, 0, 1023)


def test_ramp_ideal_has_no_dnl():
    _, worst, missing = D.ramp_dnl(ramp())
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert missing == []


def test_ramp_planted_missing_code():
    # code 300 of width 0 (its width given to 301): missing, DNL -1 there and +1 at 301
    dnl, worst, missing = D.ramp_dnl(ramp(width={300: 0.0, 301: 2.0}))
    assert missing == [300]
    assert worst == pytest.approx(1.0, abs=0.01)
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)
    assert dnl[301 - 1] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("codes", [(511, 512), (512, 511)])
def test_ramp_worst_in_both_orders(codes):
    narrow, wide = codes
    _, worst, _ = D.ramp_dnl(ramp(width={narrow: 0.5, wide: 1.5}))
    assert worst == pytest.approx(0.5, abs=0.02)


def test_ramp_short_of_the_ends_fails():
    c = ramp()
    with pytest.raises(ValueError):
        D.ramp_dnl(c[c < 1020])


def test_code_width_known_and_swapped_edge():
    v = 0.25 + LSB * np.arange(505.0, 518.0, 1 / 64)
    c = ramp_codes = quantise((v - 0.25) / LSB)
    assert D.code_width(v, ramp_codes, 511, LSB) == pytest.approx(1.0, abs=1 / 64 + 1e-9)
    # a T512 moved up by 0.25 LSB widens 511 and narrows 512 by as much
    x = (v - 0.25) / LSB
    c = quantise(np.where((x >= 512) & (x < 512.25), 511.5, x))
    assert D.code_width(v, c, 511, LSB) == pytest.approx(1.25, abs=1 / 32)
    assert D.code_width(v, c, 512, LSB) == pytest.approx(0.75, abs=1 / 32)


def test_code_width_garbled_fails():
    v = 0.25 + LSB * np.arange(505.0, 518.0, 1 / 64)
    c = quantise((v - 0.25) / LSB)
    with pytest.raises(ValueError):
        D.code_width(v[::-1], c, 511, LSB)       # not a rising ramp
    with pytest.raises(ValueError):
        D.code_width(v[:-1], c, 511, LSB)        # lengths differ
    with pytest.raises(ValueError):
        D.code_width(v, c, 530, LSB)             # the ramp does not reach it
