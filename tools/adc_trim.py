"""Command bench adc_trim: midscale width at two trim codes, the trim code by a
line through them, and a check at that code; in corner runs also the four DC
codes at that code.

Each conversion is a separate ngspice run of the identical netlist (the
signoff header and cells, benches/adc_conv.inc), so a mismatch sample keeps
one draw across its runs. The width of code 511 comes from one conversion
that gives 510 or 511: last strobe value less the MSB strobe value
(codes.width_511), which the comparator's offset does not enter. The input
is moved until a conversion gives 510 or 511 (midscale_width); a search that
does not end there fails the bench.

Prints: w_c8_lsb, w_cN_lsb, trim_best, trim_code, dnl_mid_untrimmed_lsb,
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
CODE_A, CODE_B = 8, 12        # nominal code, and the second point of the line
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


def midscale_width(trim, conv=None, tries=6):
    """Width of code 511 at a trim code, in LSB (conv: the conversion to use).

    The input starts at the nominal centre of code 511 and moves until a
    conversion gives 510 or 511 (both show T511 and T512): by the code's
    distance from 510.5 LSB until the codes bracket the pair, then by halves.
    """
    conv = conv or convert
    vin = float(code_centre_v(511))
    lo = hi = None                  # inputs known to give <= 509 and >= 512
    for _ in range(tries):
        code, s = conv(vin, trim)
        if code in (510, 511):
            return width_511(code, s)
        if code < 510:
            lo = vin
        else:
            hi = vin
        if lo is not None and hi is not None:
            vin = 0.5 * (lo + hi)
        else:
            vin += (510.5 - code) * LSB_V
    raise SearchError(f"adc_trim: no input gave code 510 or 511 at trim code {trim}")


class SearchError(RuntimeError):
    """The input search did not end on code 511."""


def main():
    if not VDD > 0:
        sys.exit("adc_trim: SIGNOFF_VDD is not set")
    os.makedirs(RUN, exist_ok=True)
    w_a = midscale_width(CODE_A)
    w_b = midscale_width(CODE_B)
    print(f"w_c{CODE_A}_lsb = {w_a:.4f}")
    print(f"w_c{CODE_B}_lsb = {w_b:.4f}")
    code, best, slope = trim_code(CODE_A, w_a, CODE_B, w_b)
    print(f"trim_best = {best:.3f}")
    print(f"trim_slope_lsb = {slope:.4f}")
    print(f"trim_code = {code}")
    measured = {CODE_A: w_a, CODE_B: w_b}
    if code in measured:
        # the same netlist at the same inputs gives the same conversions
        print(f"# trim code {code} was one of the two measured: its width is reused")
        w_t = measured[code]
    else:
        w_t = midscale_width(code)
    print(f"w_trimmed_lsb = {w_t:.4f}")
    print(f"dnl_mid_untrimmed_lsb = {abs(w_a - 1.0):.4f}")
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
