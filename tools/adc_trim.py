"""Command bench adc_trim: midscale width at two trim codes, the trim code by a
line through them, and a check at that code; in corner runs also the four DC
codes at that code.

Each conversion is a separate ngspice run of the identical netlist (the
signoff header and cells, benches/adc_conv.inc), so a mismatch sample keeps
one draw across its runs. The width of code 511 comes from one conversion
that gives 510 or 511: last strobe value less the MSB strobe value
(codes.width_511), which the comparator's offset does not enter. The input
is moved until a conversion gives 510 or 511 (midscale_width); a search that
does not end there fails the bench (R7), except where inputs a fraction of an
LSB apart gave 509 and 512: codes 510 and 511 are then missing at that trim
code, and the pair of codes moves away from it (pick_codes). The first code is
the nominal 8, the second 4 codes from it towards a width of 1. The later
searches start from T512 as the earlier ones placed it (t512_from, start_for).

Prints: w_cA_lsb and w_cB_lsb for the two codes, trim_best, trim_code,
dnl_mid_untrimmed_lsb (at code 8, where codes 510 and 511 are there),
dnl_mid_lsb and, in corner runs, code_N and err_lsb. Exits non-zero when a
simulation fails or a record is missing.
"""
import os
import subprocess
import sys

from tools.adcmeas.codes import (LSB_V, code_centre_v, decode, fit_error, share_ratio,
                                 strobe_values, trim_code, width_511)
from tools.adcmeas.wave import read_wrdata

# stop time of the tran in benches/adc_conv.inc: a shorter record is a run that stopped
T_STOP = 77e-6

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "adc_trim"))
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
SAMPLE = bool(os.environ.get("SIGNOFF_SEED", "").strip())
FRAME = (12.25e-6, 76.25e-6)
CODE_A = 8                    # the nominal trim code, the first of the line
DC_CODES = [64, 320, 703, 960]
NEED = ["v(eoc)", "v(strobe)", "v(xcore.vop)", "v(vrefm)", "v(vrefn)", "v(xcore.a)"] + [f"v(d{b})" for b in range(10)]
_count = [0]
RATIOS = {}


def inline(path):
    """The text of a bench file with its `.include $ROOT/...` lines inlined and
    every other $ROOT replaced by the project's root (as signoff does for decks)."""
    out = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if len(parts) == 2 and parts[0].lower() == ".include" and parts[1].startswith("$ROOT/"):
                out.append(inline(os.path.join(ROOT, parts[1][len("$ROOT/"):])))
            else:
                out.append(line.replace("$ROOT", ROOT))
    return "".join(out)


def convert(vin, trim):
    """One conversion; returns (code, the ten strobe values)."""
    _count[0] += 1
    name = f"conv{_count[0]:02d}"
    folder = os.path.join(RUN, name)
    os.makedirs(folder, exist_ok=True)
    body = inline(os.path.join(ROOT, "benches", "adc_conv.inc"))
    deck = os.path.join(folder, "conv.sp")
    with open(deck, "w") as fh:
        fh.write(f"adc_trim conversion {name}: vin {vin:.7f} V, trim code {trim}\n")
        fh.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        fh.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        fh.write(f".param vin_v = {vin:.9f}\n.param mode_v = 0\n.param trim_code = {trim}\n")
        fh.write(body)
        fh.write("\n.end\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=1800)
    if proc.returncode != 0:
        sys.exit(f"adc_trim: ngspice failed in {folder} (exit {proc.returncode})")
    with open(os.path.join(folder, "run.log")) as fh:
        text = fh.read()
    if "rror" in text and "Simulation interrupted" in text:
        sys.exit(f"adc_trim: ngspice error in {folder}")
    table = read_wrdata(os.path.join(folder, "conv.txt"), need=NEED, until=T_STOP)
    _, codes = decode(table, VDD)
    if len(codes) != 1:
        sys.exit(f"adc_trim: {len(codes)} conversions in {folder}, 1 expected")
    strobes = strobe_values(table, VDD, *FRAME)
    ratio = share_ratio(table, VDD, *FRAME)
    RATIOS.setdefault(trim, []).append(ratio)
    print(f"# {name}: trim {trim} vin {vin:.7f} V code {codes[0]} C1/C2 {ratio:.6f}", flush=True)
    return codes[0], strobes


def midscale_width(trim, conv=None, tries=6, start=None):
    """Width of code 511 at a trim code, in LSB, and T512 as that conversion
    places it (conv: the conversion to use; start: the first input, default
    the nominal centre of code 511).

    The input moves until a conversion gives 510 or 511 (both show T511 and
    T512): by the code's distance from 510.5 LSB until the codes bracket the
    pair, then by halves. Raises MissingCodes where the bracket closed under
    MISSING_GAP_LSB without either code, SearchError where it did not close.
    """
    conv = conv or convert
    vin = float(code_centre_v(511)) if start is None else float(start)
    lo = hi = None                  # inputs known to give <= 509 and >= 512
    for _ in range(tries):
        code, s = conv(vin, trim)
        if code in (510, 511):
            w = width_511(code, s)
            return w, t512_from(code, vin, w)
        if code < 510:
            lo = vin
        else:
            hi = vin
        if lo is not None and hi is not None:
            vin = 0.5 * (lo + hi)
        else:
            vin += (510.5 - code) * LSB_V
    if lo is not None and hi is not None and 0 < hi - lo < MISSING_GAP_LSB * LSB_V:
        err = MissingCodes(f"adc_trim: codes 510 and 511 missing at trim code {trim}: "
                           f"{lo:.7f} V gave 509 or less and {hi:.7f} V gave 512 or more")
        err.t512 = hi               # T512 lies between the two, within the gap
        raise err
    raise SearchError(f"adc_trim: no input gave code 510 or 511 at trim code {trim}")


def t512_from(code, vin, width):
    """T512 (the MSB decision, the same at every trim code) from an input that
    gave 510 or 511 and the width that conversion read: code 511 spans
    T512 - w to T512, so the input is w/2 below T512 on average; code 510
    (1 LSB) spans T512 - w - 1 to T512 - w, so w + 0.5 below."""
    if code == 511:
        return vin + 0.5 * width * LSB_V
    if code == 510:
        return vin + (width + 0.5) * LSB_V
    raise ValueError(f"code 510 or 511 needed, got {code}")


def start_for(t512, width):
    """First input of a search where code 511 is expected `width` LSB wide: the
    centre of the inputs that give 510 or 511, T512 - width - 1 to T512."""
    return t512 - 0.5 * (width + 1.0) * LSB_V


class SearchError(RuntimeError):
    """The input search did not end on code 511."""


class MissingCodes(SearchError):
    """Inputs less than MISSING_GAP_LSB apart gave 509 or less and 512 or more:
    codes 510 and 511 together are narrower than that, so code 511 is narrower
    than 0 and the trim has to widen it."""


# two codes inside a gap this narrow: code 511 is at most this less 1 LSB (code 510) wide
MISSING_GAP_LSB = 0.5
STEP = 4                        # codes between the two of the line (0.4 % of C1)


def pick_codes(width_at, first=CODE_A, step=STEP, lo=0, hi=15):
    """The two trim codes of the line and what their searches read: a list of
    (code, width, T512) for both, and the codes found with 510 and 511 missing.

    width_at(code, start) is midscale_width at a code from a first input (None:
    the nominal centre). A higher code raises C1/C2 and narrows code 511. The
    first code is the nominal one; where its codes 510 and 511 are missing,
    code 511 is too narrow, and the first code moves `step` down until a width
    is read. The second lies `step` from the first towards a width of 1; where
    its codes are missing (or were), it moves halfway back towards the first.
    A search that fails otherwise, or no code left, fails the bench (R7).
    """
    missing = []
    a, start = first, None
    while True:
        try:
            w_a, t_a = width_at(a, start)
            break
        except MissingCodes as err:
            missing.append(a)
            if a - step < lo:
                raise
            # step codes down widen code 511 by about 2 LSB: near 1 expected
            a, start = a - step, start_for(err.t512, 1.0)
    b = min(hi, max(lo, a + step if w_a > 1.0 else a - step))
    while True:
        if b == a:
            raise SearchError(f"adc_trim: no second trim code beside {a} (codes missing at {missing})")
        if b not in missing:
            try:
                # the second code expected narrower than 1 (0.5) or wider (1.5)
                w_b, t_b = width_at(b, start_for(t_a, 0.5 if b > a else 1.5))
                break
            except MissingCodes:
                missing.append(b)
        b = a + int((b - a) / 2)       # halfway towards a; a itself when they are neighbours
    return [(a, w_a, t_a), (b, w_b, t_b)], missing


def main():
    if not VDD > 0:
        sys.exit("adc_trim: SIGNOFF_VDD is not set")
    os.makedirs(RUN, exist_ok=True)
    # The offset and T512 are the same at every trim code, so each search after
    # the first starts from T512 as the earlier ones placed it (start_for).
    [(code_a, w_a, t_a), (code_b, w_b, t_b)], missing = pick_codes(
        lambda c, start: midscale_width(c, start=start))
    for c in missing:
        print(f"# trim code {c}: codes 510 and 511 missing (code 511 narrower than 0)")
    print(f"w_c{code_a}_lsb = {w_a:.4f}")
    print(f"w_c{code_b}_lsb = {w_b:.4f}")
    code, best, slope = trim_code(code_a, w_a, code_b, w_b)
    print(f"trim_best = {best:.3f}")
    print(f"trim_slope_lsb = {slope:.4f}")
    print(f"trim_code = {code}")
    measured = {code_a: w_a, code_b: w_b}
    if code in measured:
        # the same netlist at the same inputs gives the same conversions
        print(f"# trim code {code} was one of the two measured: its width is reused")
        w_t = measured[code]
    else:
        w_t, _ = midscale_width(code, start=start_for(0.5 * (t_a + t_b), 1.0))
    print(f"w_trimmed_lsb = {w_t:.4f}")
    if CODE_A in measured:
        print(f"dnl_mid_untrimmed_lsb = {abs(measured[CODE_A] - 1.0):.4f}")
    else:
        # no width to print: code 511 at the nominal code is narrower than 0
        print(f"# dnl_mid_untrimmed_lsb: not printed, codes 510 and 511 missing at trim code {CODE_A}")
    print(f"dnl_mid_lsb = {abs(w_t - 1.0):.4f}")
    if not SAMPLE:
        codes = [convert(float(code_centre_v(c)), code)[0] for c in DC_CODES]
        for ideal, got in zip(DC_CODES, codes):
            print(f"code_{ideal} = {got}")
        err, _, _ = fit_error(DC_CODES, codes)
        print(f"err_lsb = {err:.4f}")
    for trim, r in sorted(RATIOS.items()):
        spread = (max(r) - min(r)) / min(r) * 1e6
        print(f"# C1/C2 at trim code {trim}: {', '.join(f'{x:.6f}' for x in r)}")
        print(f"ratio_spread_c{trim}_ppm = {spread:.2f}")
    print(f"conversions = {_count[0]}")


if __name__ == "__main__":
    main()
