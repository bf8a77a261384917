"""Command bench adc_trim: midscale width at two trim codes, the trim code by a
line through them, and a check at that code; in corner runs also the four DC
codes at that code (one run of benches/adc_codes.inc, four frames).

Each conversion is a separate ngspice run of the identical netlist (the
signoff header and cells, benches/adc_conv.inc), so a mismatch sample keeps
one draw across its runs. The width of code 511 comes from one conversion
that gives 510 or 511: last strobe value less the MSB strobe value
(codes.width_511), which the comparator's offset does not enter. The input
is moved until a conversion gives 510 or 511 (midscale_width); a search that
does not end there fails the bench (R7), except where codes 510 and 511 are
missing at that trim code (inputs a fraction of an LSB apart gave 509 and 512,
or the strobes of a conversion from 384 to 509 put code 511 under -1.2 LSB):
the pair of codes then moves away from it (pick_codes). The first code is the
nominal 8, whose width may come from the strobes of its first conversion
where that gives 384 to 509 (first_width, width_511_estimate; said so in the
output); the second is the code that the nominal slope of the width (SLOPE)
puts nearest 1 LSB, so that the line most often picks it and no check is
needed. The width at the trim code that dnl_mid_lsb reports always comes from
a conversion that gave 510 or 511. The later searches start from T512 as the
earlier ones placed it (t512_from, t512_estimate, start_for).

At the trim code, the width of code 512 comes from one conversion that gives
512 or 513 (codes.width_512, width_512_at): T513 is decided at the last slot
after the kept MSB and eight stepped-back slots, so the charge of every slot
shows in code 512, which the trim does not move (R17).

Prints: w_cA_lsb and w_cB_lsb for the two codes, trim_best, trim_code,
dnl_mid_untrimmed_lsb (code 511 at code 8, where codes 510 and 511 are there),
w_trimmed_lsb and w512_trimmed_lsb, dnl_mid_511_lsb, dnl_mid_512_lsb,
dnl_mid_lsb (the worse of the two) and, in corner runs, code_N, fit_offset_lsb, fit_gain_err_pct and
err_lsb. Exits non-zero when a simulation fails or a record is missing.
"""
import os
import subprocess
import sys

from tools import adc_dc_post
from tools.adcmeas.codes import (LSB_V, code_centre_v, decode, share_ratio, strobe_values,
                                 t512_estimate, trim_code, width_511, width_511_estimate, width_512)
from tools.adcmeas.wave import read_wrdata

# stop time of the tran in benches/adc_conv.inc: a shorter record is a run that stopped
T_STOP = 77e-6

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "adc_trim"))
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
SAMPLE = bool(os.environ.get("SIGNOFF_SEED", "").strip())
FRAME = (12.25e-6, 76.25e-6)
CODE_A = 8                    # the nominal trim code, the first of the line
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


def run_spice(folder, title, text, who="adc_trim", timeout=1800):
    """Write and run one deck in `folder`: a title line, the signoff header and
    cells, then `text`. Stops with a message naming `who` when ngspice fails."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as fh:
        fh.write(f"{title}\n")
        fh.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        fh.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        fh.write(text)
        fh.write("\n.end\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout)
    if proc.returncode != 0:
        sys.exit(f"{who}: ngspice failed in {folder} (exit {proc.returncode})")
    with open(os.path.join(folder, "run.log")) as fh:
        text = fh.read()
    if "rror" in text and ("Simulation interrupted" in text or "aborted" in text):
        sys.exit(f"{who}: ngspice error in {folder}")
    return text


def run_deck(name, title, params, body):
    """One deck of adc_trim in its own folder: `params` (.param lines) and the
    inlined bench file `body` after the signoff header and cells. Returns the folder."""
    folder = os.path.join(RUN, name)
    run_spice(folder, f"adc_trim {name}: {title}", params + inline(os.path.join(ROOT, "benches", body)))
    return folder


def convert(vin, trim):
    """One conversion (benches/adc_conv.inc); returns (code, the ten strobe values)."""
    _count[0] += 1
    name = f"conv{_count[0]:02d}"
    folder = run_deck(name, f"vin {vin:.7f} V, trim code {trim}",
                      f".param vin_v = {vin:.9f}\n.param mode_v = 0\n.param trim_code = {trim}\n",
                      "adc_conv.inc")
    table = read_wrdata(os.path.join(folder, "conv.txt"), need=NEED, until=T_STOP)
    _, codes = decode(table, VDD)
    if len(codes) != 1:
        sys.exit(f"adc_trim: {len(codes)} conversions in {folder}, 1 expected")
    strobes = strobe_values(table, VDD, *FRAME)
    ratio = share_ratio(table, VDD, *FRAME)
    RATIOS.setdefault(trim, []).append(ratio)
    print(f"# {name}: trim {trim} vin {vin:.7f} V code {codes[0]} C1/C2 {ratio:.6f}", flush=True)
    return codes[0], strobes


def dc_codes(trim):
    """The four DC codes of benches/adc_codes.inc at a trim code (four frames, one run)."""
    _count[0] += 4
    folder = run_deck("codes", f"four DC codes at trim code {trim}",
                      f".param trim_code = {trim}\n.csparam seq_uw = 20\n", "adc_codes.inc")
    return adc_dc_post.read_codes(folder, VDD, name="adc_trim")


def midscale_width(trim, conv=None, tries=6, start=None):
    """Width of code 511 at a trim code, in LSB, and T512 as that conversion
    places it (conv: the conversion to use; start: the first input, default
    the nominal centre of code 511).

    The input moves until a conversion gives 510 or 511 (both show T511 and
    T512): by the code's distance from 510.5 LSB until the codes bracket the
    pair, then by halves. Raises MissingCodes where the bracket closed under
    MISSING_GAP_LSB without either code, or at once where a conversion from
    384 to 509 puts the width of code 511 under EST_MISSING_LSB
    (width_511_estimate: codes 510 and 511 both missing); SearchError where
    the bracket did not close.
    """
    conv = conv or convert
    vin = float(code_centre_v(511)) if start is None else float(start)

    def look(vin, code, s):
        if 384 <= code <= 509:
            estimate(trim, vin, code, s)        # raises where 510 and 511 are missing

    try:
        code, s, vin = pair_search(conv, trim, vin, 510, tries, look)
    except MissingCodes as err:
        if not hasattr(err, "t512"):    # the bracket closed (estimate() gives its own)
            err.t512 = err.hi           # T512 lies between the two, within the gap
            err.width = None
        raise
    w = width_511(code, s)
    return w, t512_from(code, vin, w)


def pair_search(conv, trim, vin, first, tries, look=None):
    """Move the input until a conversion gives code `first` or `first` + 1:
    by the code's distance from `first` + 0.5 LSB until the codes bracket the
    pair, then by halves; look(vin, code, strobes), where given, sees every
    other conversion. Returns (code, strobes, vin) of the one that gave the
    pair. Raises MissingCodes (with lo and hi, the bracket) where the bracket
    closed under MISSING_GAP_LSB without either code, SearchError where it
    did not close."""
    lo = hi = None                  # inputs known to give below first and above first + 1
    for _ in range(tries):
        code, s = conv(vin, trim)
        if code in (first, first + 1):
            return code, s, vin
        if look is not None:
            look(vin, code, s)
        if code < first:
            lo = vin
        else:
            hi = vin
        if lo is not None and hi is not None:
            vin = 0.5 * (lo + hi)
        else:
            vin += (first + 0.5 - code) * LSB_V
    if lo is not None and hi is not None and 0 < hi - lo < MISSING_GAP_LSB * LSB_V:
        err = MissingCodes(f"adc_trim: codes {first} and {first + 1} missing at trim code {trim}: "
                           f"{lo:.7f} V gave {first - 1} or less and {hi:.7f} V gave {first + 2} or more")
        err.lo, err.hi = lo, hi
        raise err
    raise SearchError(f"adc_trim: no input gave code {first} or {first + 1} at trim code {trim}")


def width_512_at(trim, t512, conv=None, tries=6):
    """Width of code 512 at a trim code, in LSB (R17), from a conversion that
    gives 512 or 513 (width_512), starting 1 LSB above T512 (the centre of
    codes 512 and 513 when 512 is 1 LSB wide) and moving as midscale_width
    does. Raises MissingCodes where the bracket closed under MISSING_GAP_LSB
    without either code, SearchError where it did not close."""
    conv = conv or convert
    code, s, _ = pair_search(conv, trim, t512 + LSB_V, 512, tries)
    return width_512(code, s)


def first_width(trim, conv=None, start=None):
    """(width of code 511, T512, exact) at the first trim code, from one
    conversion where it can: exact (width_511) where it gives 510 or 511,
    estimated from its strobes (width_511_estimate, t512_estimate) where it
    gives 384 to 509; otherwise midscale_width's search from an input moved by
    the code's distance. Raises MissingCodes as midscale_width does."""
    conv = conv or convert
    vin = float(code_centre_v(511)) if start is None else float(start)
    code, s = conv(vin, trim)
    if code in (510, 511):
        w = width_511(code, s)
        return w, t512_from(code, vin, w), True
    if 384 <= code <= 509:
        return (*estimate(trim, vin, code, s), False)
    w, t = midscale_width(trim, conv, start=vin + (510.5 - code) * LSB_V)
    return w, t, True


def estimate(trim, vin, code, strobes):
    """(width of code 511, T512) estimated from a conversion that gave 384 to
    509 (width_511_estimate, t512_estimate); raises MissingCodes where the
    width is under EST_MISSING_LSB (codes 510 and 511 both missing)."""
    w = width_511_estimate(code, strobes)
    t = t512_estimate(code, strobes, vin)
    if w < EST_MISSING_LSB:
        err = MissingCodes(f"adc_trim: codes 510 and 511 missing at trim code {trim}: "
                           f"{vin:.7f} V gave {code}, whose strobes put code 511 {w:.3f} LSB wide")
        err.t512, err.width = t, w
        raise err
    return w, t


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
STEP = 4                        # codes down from a first code with 510 and 511 missing (0.4 % of C1)
# nominal change of the width of code 511 a trim code (architecture.md, Budgets, Trim: 0.507 LSB
# per 0.1 % of C1/C2); a higher code raises C1/C2 and narrows code 511
SLOPE = -0.5
# an estimated width of code 511 under this (LSB) leaves code 510 (1 LSB + the width) missing too, with
# a margin for the estimate (0.033 and 0.017 LSB from width_511 at the same trim code in two runs)
EST_MISSING_LSB = -1.2


def second_code(a, w_a, lo=0, hi=15):
    """The second code of the line: the one that SLOPE puts nearest a width of
    1 LSB from (a, w_a), and one code from a where that is a itself."""
    b = a + int(round((1.0 - w_a) / SLOPE))
    if b == a:
        b = a + (1 if w_a > 1.0 else -1)
    b = min(hi, max(lo, b))
    if b == a:                      # a at an end of the range
        b = a - 1 if a == hi else a + 1
    return b


def pick_codes(width_at, first=CODE_A, step=STEP, lo=0, hi=15, first_at=None):
    """The two trim codes of the line and what their searches read: a list of
    (code, width, T512) for both, the codes found with 510 and 511 missing,
    and whether the first code's width is exact (False: first_at's estimate).

    width_at(code, start) is midscale_width at a code from a first input (None:
    the nominal centre); first_at(code, start), where given, serves the first
    code's first look (first_width: width, T512 and whether exact). A higher
    code raises C1/C2 and narrows code 511. The first code is the nominal one;
    where its codes 510 and 511 are missing, code 511 is too narrow, and the
    first code moves down (to the code that SLOPE picks from an estimated
    width, else `step` codes) until a width is read. The second is second_code's; where its codes are missing (or
    were), it moves halfway back towards the first. A search that fails
    otherwise, or no code left, fails the bench (R7).
    """
    missing = []
    a, start = first, None
    while True:
        try:
            if first_at is not None and a == first and not missing:
                w_a, t_a, exact = first_at(a, start)
            else:
                w_a, t_a = width_at(a, start)
                exact = True
            break
        except MissingCodes as err:
            missing.append(a)
            if a == lo or (err.width is None and a - step < lo):
                raise
            if err.width is None:
                # step codes down widen code 511 by about 2 LSB: near 1 expected
                a = a - step
            else:
                # the code that SLOPE puts nearest 1 LSB from the estimated width, below a
                a = max(lo, min(a - 1, a + int(round((1.0 - err.width) / SLOPE))))
            start = start_for(err.t512, 1.0)
    b = second_code(a, w_a, lo, hi)
    while True:
        if b == a:
            raise SearchError(f"adc_trim: no second trim code beside {a} (codes missing at {missing})")
        if b not in missing:
            try:
                # the width that SLOPE expects there (at least 0: the window of 510 and 511)
                w_b, t_b = width_at(b, start_for(t_a, max(0.0, w_a + SLOPE * (b - a))))
                break
            except MissingCodes:
                missing.append(b)
        b = a + int((b - a) / 2)       # halfway towards a; a itself when they are neighbours
    return [(a, w_a, t_a), (b, w_b, t_b)], missing, exact


def dnl_mid(w511, w512):
    """Midscale DNL (LSB): the worse of codes 511 and 512 (R17)."""
    return max(abs(w511 - 1.0), abs(w512 - 1.0))


def main():
    if not VDD > 0:
        sys.exit("adc_trim: SIGNOFF_VDD is not set")
    os.makedirs(RUN, exist_ok=True)
    # The offset and T512 are the same at every trim code, so each search after
    # the first starts from T512 as the earlier ones placed it (start_for).
    [(code_a, w_a, t_a), (code_b, w_b, t_b)], missing, exact_a = pick_codes(
        lambda c, start: midscale_width(c, start=start),
        first_at=lambda c, start: first_width(c, start=start))
    for c in missing:
        print(f"# trim code {c}: codes 510 and 511 missing (code 511 narrower than 0)")
    if not exact_a:
        print(f"# w_c{code_a}_lsb: estimated from the strobes of a conversion below 510 (width_511_estimate)")
    print(f"w_c{code_a}_lsb = {w_a:.4f}")
    print(f"w_c{code_b}_lsb = {w_b:.4f}")
    code, best, slope = trim_code(code_a, w_a, code_b, w_b)
    print(f"trim_best = {best:.3f}")
    print(f"trim_slope_lsb = {slope:.4f}")
    print(f"trim_code = {code}")
    measured = {code_a: w_a, code_b: w_b} if exact_a else {code_b: w_b}
    t512 = {code_a: t_a, code_b: t_b}
    if code in measured:
        # the same netlist at the same inputs gives the same conversions
        print(f"# trim code {code} was one of the two measured: its width is reused")
        w_t = measured[code]
    else:
        w_t, t512[code] = midscale_width(code, start=start_for(0.5 * (t_a + t_b), 1.0))
    print(f"w_trimmed_lsb = {w_t:.4f}")
    try:
        w512 = width_512_at(code, t512.get(code, 0.5 * (t_a + t_b)))
        print(f"w512_trimmed_lsb = {w512:.4f}")
        dnl512 = abs(w512 - 1.0)
    except MissingCodes as err:
        print(f"# {err}: code 512 is narrower than 0, its DNL at least 1 LSB, printed as 1")
        dnl512 = 1.0
    if CODE_A in measured:
        print(f"dnl_mid_untrimmed_lsb = {abs(measured[CODE_A] - 1.0):.4f}")
    elif code_a == CODE_A:
        print(f"# dnl_mid_untrimmed_lsb: from the estimated width at trim code {CODE_A}")
        print(f"dnl_mid_untrimmed_lsb = {abs(w_a - 1.0):.4f}")
    else:
        # no width to print: code 511 at the nominal code is narrower than 0
        print(f"# dnl_mid_untrimmed_lsb: not printed, codes 510 and 511 missing at trim code {CODE_A}")
    print(f"dnl_mid_511_lsb = {abs(w_t - 1.0):.4f}")
    print(f"dnl_mid_512_lsb = {dnl512:.4f}")
    print(f"dnl_mid_lsb = {dnl_mid(w_t, 1.0 + dnl512):.4f}")
    if not SAMPLE:
        adc_dc_post.report(dc_codes(code))
    for trim, r in sorted(RATIOS.items()):
        spread = (max(r) - min(r)) / min(r) * 1e6
        print(f"# C1/C2 at trim code {trim}: {', '.join(f'{x:.6f}' for x in r)}")
        print(f"ratio_spread_c{trim}_ppm = {spread:.2f}")
    print(f"conversions = {_count[0]}")


if __name__ == "__main__":
    main()
