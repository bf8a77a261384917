"""Post step of bench adc_dc: the four codes and their error after a line fit.

Reads codes.txt (wrdata of v(eoc), v(d9)..v(d0)) in $SIGNOFF_DIR and prints
code_N for each ideal code N, the line's offset (LSB) and gain error (%),
and err_lsb, the worst distance of a code from the least-squares line through
all four (offset and gain removed). Fails if the table is missing or garbled
or the conversions are not all there. adc_trim reads its corner runs' codes
with the same functions.
"""
import os
import sys

from tools.adcmeas.codes import decode, fit_error
from tools.adcmeas.wave import read_wrdata

# stop time of the tran in benches/adc_codes.inc: a shorter record is a run that stopped
T_STOP = 270e-6

IDEAL = [64, 320, 703, 960]


def read_codes(run, vdd, name="adc_dc"):
    """The four codes of benches/adc_codes.inc from codes.txt in folder `run`."""
    need = ["v(eoc)"] + [f"v(d{b})" for b in range(10)]
    table = read_wrdata(os.path.join(run, "codes.txt"), need=need, until=T_STOP)
    _, codes = decode(table, vdd)
    if len(codes) != len(IDEAL):
        sys.exit(f"{name}: {len(codes)} conversions in the record, {len(IDEAL)} expected")
    return codes


def report(codes):
    """Print code_N for each ideal code N, the fit's offset (LSB) and gain error (%), and err_lsb."""
    for ideal, code in zip(IDEAL, codes):
        print(f"code_{ideal} = {code}")
    err, offset, gain = fit_error(IDEAL, codes)
    print(f"fit_offset_lsb = {offset:.4f}")
    print(f"fit_gain = {gain:.6f}")
    print(f"fit_gain_err_pct = {(gain - 1.0) * 100:.4f}")
    print(f"err_lsb = {err:.4f}")


def main():
    report(read_codes(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    main()
