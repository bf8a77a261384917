"""Output codes, strobe values and the figures built on them.

Levels follow architecture.md: VREFN = 0.25 V, span 0.6 V, 10 bits.
"""
import numpy as np

from .wave import WaveError, rising_edges, value_at

BITS = 10
SPAN_V = 0.6
LSB_V = SPAN_V / 2 ** BITS          # 586 uV
VREFN_V = 0.25
EOC_HALF_S = 250e-9                 # EOC is high for one 500 ns cycle


def code_centre_v(code):
    """Input voltage at the centre of a code of the ideal transfer."""
    return VREFN_V + (np.asarray(code, dtype=float) + 0.5) * LSB_V


def decode(table, vdd):
    """Codes registered at each EOC: bits read in the middle of the EOC pulse.

    A bit that is neither below 0.2 VDD nor above 0.8 VDD raises WaveError.
    Returns (times of EOC rise, list of int codes).
    """
    t = table["time"]
    edges = rising_edges(t, table["v(eoc)"], 0.5 * vdd)
    edges = edges[edges + EOC_HALF_S <= t[-1]]
    codes = []
    for e in edges:
        code = 0
        for b in range(BITS - 1, -1, -1):
            v = float(value_at(t, table[f"v(d{b})"], e + EOC_HALF_S)[0])
            if v > 0.8 * vdd:
                bit = 1
            elif v < 0.2 * vdd:
                bit = 0
            else:
                raise WaveError(f"bit d{b} at {e:.3e} s is {v:.3f} V, neither 0 nor 1")
            code = (code << 1) | bit
        codes.append(code)
    return edges, codes


def fit_error(ideal, codes):
    """Worst |code - line| after a least-squares line (offset and gain removed).

    Returns (worst error in LSB, offset, gain). Needs three or more points with
    at least two distinct ideal codes.
    """
    x = np.asarray(ideal, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError(f"need three or more code pairs, got {x.size} and {y.size}")
    if np.ptp(x) == 0:
        raise ValueError("ideal codes are all equal")
    gain, offset = np.polyfit(x, y, 1)
    err = y - (offset + gain * x)
    return float(np.max(np.abs(err))), float(offset), float(gain)


def strobe_values(table, vdd, t_from, t_to):
    """VOP - VREFM at each STROBE rise in [t_from, t_to): the comparator's input."""
    t = table["time"]
    st = rising_edges(t, table["v(strobe)"], 0.5 * vdd)
    st = st[(st >= t_from) & (st < t_to)]
    return value_at(t, table["v(xcore.vop)"] - table["v(vrefm)"], st)


def width_511(code, strobes):
    """Width of code 511 in LSB from one conversion that gave 510 or 511.

    Such a conversion's MSB strobe compares VIN with T512 (the start of code
    512) and its last strobe compares VIN with T511 (the start of code 511),
    through the same comparator with the same offset and the same gain from
    VIN. So T512 - T511 is the last strobe value less the first, whatever the
    comparator's offset. Errors that every slot adds after its strobe sit in
    T511 and show in the width (a difference of final residues hides them).
    """
    if code not in (510, 511):
        raise ValueError(f"code 510 or 511 needed, conversion gave {code}")
    s = np.asarray(strobes, dtype=float)
    if s.size != BITS:
        raise ValueError(f"{s.size} strobes in the conversion, {BITS} expected")
    return float((s[-1] - s[0]) / LSB_V)


def width_512(code, strobes):
    """Width of code 512 in LSB from one conversion that gave 512 or 513 (R17).

    Such a conversion's MSB strobe compares VIN with T512 and its last strobe
    compares VIN with T513, after the kept MSB slot and eight stepped-back
    slots, whose charge sits in T513. So T513 - T512 is the MSB strobe value
    less the last, whatever the comparator's offset. Where each slot leaves a
    charge e_k (kept) or e_s (stepped back) on the residue, code 512 reads
    1 - (e_k + 8 e_s) wide and code 511 (width_511) 1 + e_s + 8 e_k: a trim that
    widens or narrows 511 leaves 512 where it is.
    """
    if code not in (512, 513):
        raise ValueError(f"code 512 or 513 needed, conversion gave {code}")
    s = np.asarray(strobes, dtype=float)
    if s.size != BITS:
        raise ValueError(f"{s.size} strobes in the conversion, {BITS} expected")
    return float((s[0] - s[-1]) / LSB_V)


def trim_code(code_a, width_a, code_b, width_b, lo=0, hi=15):
    """Trim code whose midscale width is nearest 1 LSB, by a line through two codes."""
    if code_a == code_b:
        raise ValueError("two distinct trim codes needed")
    slope = (width_b - width_a) / (code_b - code_a)
    if slope == 0:
        raise ValueError("midscale width does not move with the trim code")
    best = code_a + (1.0 - width_a) / slope
    return int(min(hi, max(lo, round(best)))), float(best), float(slope)


def share_ratio(table, vdd, t_from, t_to):
    """C1/C2 from node A at the first share of C1 with C2 (the second strobe).

    C1 holds V0 = VREFM - VREFN, C2 has A at VREFN; after sharing,
    A - VREFN = V0 C1 / (C1 + C2), so C1/C2 = (A - VREFN) / (VREFM - A).
    """
    t = table["time"]
    st = rising_edges(t, table["v(strobe)"], 0.5 * vdd)
    st = st[(st >= t_from) & (st < t_to)]
    if st.size < 2:
        raise WaveError(f"{st.size} strobes in the frame, 2 or more needed")
    a, vn, vm = (float(value_at(t, table[k], st[1])[0])
                 for k in ("v(xcore.a)", "v(vrefn)", "v(vrefm)"))
    if not vn < a < vm:
        raise WaveError(f"node A at {a:.4f} V at the first share, outside VREFN..VREFM")
    return (a - vn) / (vm - a)


def width_511_estimate(code, strobes):
    """Width of code 511 in LSB estimated from any conversion with MSB 0 and
    bit 2 kept (codes 384 to 511), for placing a search: the weight of each
    later bit is read from the strobes whatever its decision (w_k = R_(k-1) -
    S_k, R the residue after the last kept bit), and the residue that nine
    kept bits after the MSB would leave is set against the MSB strobe, as
    width_511 does. A stepped-back slot's charge differs from a kept one's,
    so this is an estimate (within a few tenths of an LSB); the width that
    a row judges comes from width_511.
    """
    if not 384 <= code <= 511:
        raise ValueError(f"code 384 to 511 needed (MSB 0, bit 2 kept), conversion gave {code}")
    s = np.asarray(strobes, dtype=float)
    if s.size != BITS:
        raise ValueError(f"{s.size} strobes in the conversion, {BITS} expected")
    kept = s[1]                   # residue after bit 2, which is kept
    virtual = s[1]                # residue if every bit from 2 on is kept
    for k in range(2, BITS):
        w = kept - s[k]           # bit k+1's weight, decided 1 or 0
        virtual -= w
        if (code >> (BITS - 1 - k)) & 1:
            kept = s[k]
    return float((virtual - s[0]) / LSB_V)


def t512_estimate(code, strobes, vin):
    """T512 (the MSB decision's input) estimated from one conversion with MSB 0
    and some bit kept: VIN less the MSB strobe value plus the comparator's
    threshold, taken as the middle of the bracket that the conversion's own
    decisions give it (above every strobe decided 0, below every one decided
    1). Within about 0.7 LSB in the adc_trim runs; for placing a search."""
    s = np.asarray(strobes, dtype=float)
    if s.size != BITS:
        raise ValueError(f"{s.size} strobes in the conversion, {BITS} expected")
    bits = [(code >> (BITS - 1 - k)) & 1 for k in range(BITS)]
    if bits[0] or not any(bits):
        raise ValueError(f"code {code}: MSB 0 and a kept bit needed to bracket the threshold")
    lo = max(s[k] for k in range(BITS) if not bits[k])
    hi = min(s[k] for k in range(BITS) if bits[k])
    return float(vin - s[0] + 0.5 * (lo + hi))
