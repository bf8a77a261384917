"""Post step of bench adc_osr: the mean code step between two groups of eight."""
import os
import sys

import numpy as np

from tools.adcmeas.codes import decode
from tools.adcmeas.wave import read_wrdata

# stop time of the tran in benches/adc_osr.sp: a shorter record is a run that stopped
T_STOP = 1037e-6

GROUP = 8


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    need = ["v(eoc)"] + [f"v(d{b})" for b in range(10)]
    _, codes = decode(read_wrdata(os.path.join(run, "codes.txt"), need=need, until=T_STOP), vdd)
    if len(codes) != 2 * GROUP:
        sys.exit(f"adc_osr: {len(codes)} conversions in the record, {2 * GROUP} expected")
    a, b = np.array(codes[:GROUP]), np.array(codes[GROUP:])
    print("# codes: " + " ".join(map(str, codes)))
    print(f"mean_a = {a.mean():.4f}")
    print(f"mean_b = {b.mean():.4f}")
    print(f"osr_step_lsb = {b.mean() - a.mean():.4f}")


if __name__ == "__main__":
    main()
