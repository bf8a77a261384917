"""Measurements of the model bench: SNDR of a coherent sine record, DNL of a
ramp record, and the width of one code on a fine ramp.

Each function checks its input and raises ValueError on a record that is
missing, too short, not finite or out of the codes' range, so that a
garbled run never reads as a figure.
"""
import numpy as np

NCODES = 1024


def _codes(codes, least):
    c = np.asarray(codes, dtype=float)
    if c.ndim != 1 or c.size < least:
        raise ValueError(f"record of {c.size} codes, at least {least} needed")
    if not np.all(np.isfinite(c)) or np.any(c != np.round(c)) or c.min() < 0 or c.max() > NCODES - 1:
        raise ValueError("record holds a value that is not a code from 0 to 1023")
    return c


def sndr_db(codes, signal_bin, band_bin=None):
    """SNDR in dB of a coherent sine record (rectangular window): the power in
    `signal_bin` against all other bins from 1 to `band_bin` (default: N/2,
    the Nyquist band). The record's length N must put the sine on one bin."""
    c = _codes(codes, 64)
    n = c.size
    half = n // 2
    band = half if band_bin is None else int(band_bin)
    if not 1 <= signal_bin <= band <= half:
        raise ValueError(f"signal bin {signal_bin} and band {band} do not fit a record of {n}")
    spec = np.abs(np.fft.rfft(c - c.mean())) ** 2
    sig = spec[signal_bin]
    rest = spec[1:band + 1].sum() - sig
    if sig <= 0:
        raise ValueError("no signal in the signal bin")
    if rest <= 0:
        return float("inf")
    return float(10.0 * np.log10(sig / rest))


def ramp_dnl(codes, first=1, last=NCODES - 2):
    """DNL of a uniform ramp record, in LSB, per code from `first` to `last`
    (the end codes are open-ended and left out): hits over the mean hits less
    one. Returns (dnl array, worst magnitude, missing codes). The ramp must
    reach below `first` and above `last`."""
    c = _codes(codes, 4 * (last - first + 1)).astype(int)
    if c.min() >= first or c.max() <= last:
        raise ValueError(f"ramp from code {c.min()} to {c.max()} does not cover codes {first} to {last}")
    hits = np.bincount(c, minlength=NCODES)[first:last + 1].astype(float)
    dnl = hits / hits.mean() - 1.0
    missing = [first + k for k in np.flatnonzero(hits == 0)]
    return dnl, float(np.max(np.abs(dnl))), missing


def code_width(vin, codes, code, lsb):
    """Width in LSB of `code` on a fine, rising ramp (inputs `vin`, equal
    steps): its hits times the step. The ramp must reach codes on both sides."""
    v = np.asarray(vin, dtype=float)
    c = _codes(codes, 8)
    if v.shape != c.shape:
        raise ValueError("inputs and codes differ in length")
    step = np.diff(v)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("inputs are not a rising ramp of equal steps")
    if not (c.min() < code < c.max()):
        raise ValueError(f"ramp from code {c.min()} to {c.max()} does not surround code {code}")
    return float(np.count_nonzero(c == code) * step.mean() / lsb)
