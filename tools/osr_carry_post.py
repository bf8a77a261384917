"""Post step of bench osr_carry: the fraction of the residue carried on CF (R18)."""
import os
import sys

from tools.adcmeas.carry import measure
from tools.adcmeas.wave import WaveError, read_wrdata

# stop time of the tran in benches/osr_carry.sp: a shorter record is a run that stopped
T_STOP = 146e-6

# frame 1's cycle 0 (RST_N released at 1 us and 20 clearing cycles; adc_frame.inc)
FRAME0_S = 12.25e-6


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    need = ["v(eoc)", "v(strobe)", "v(xcore.vop)", "v(vrefm)"] + [f"v(d{b})" for b in range(10)]
    try:
        table = read_wrdata(os.path.join(run, "carry.txt"), need=need, until=T_STOP)
        # The run stops after frame 3's MSB strobe, before its EOC: the codes of
        # frames 1 and 2 only; measure() checks frame 3's MSB decision instead.
        codes, v, r, frac = measure(table, vdd, FRAME0_S)
    except (WaveError, ValueError) as exc:
        sys.exit(f"osr_carry: {exc}")
    print(f"code1 = {codes[0]}")
    print(f"code2 = {codes[1]}")
    print("msb3 = 1")       # frame 3's MSB decision (measure() fails otherwise)
    for k, x in enumerate(v, start=1):
        print(f"v{k}_uv = {x * 1e6:.1f}")
    for k, x in enumerate(r, start=1):
        print(f"r{k}_uv = {x * 1e6:.1f}")
    # R18's ratio needs D1 = D2 (charge taken off CF by frames 1 and 2); printed, no row judges it
    print(f"# V2 - V1 = {(v[1] - v[0]) * 1e6:.1f} uV, V3 - V2 = {(v[2] - v[1]) * 1e6:.1f} uV, "
          f"R2 - R1 = {(r[1] - r[0]) * 1e6:.1f} uV")
    print(f"d1_minus_d2_uv = {((v[0] - r[0]) - (v[1] - r[1])) * 1e6:.1f}")
    print(f"carry_frac_r18 = {(v[2] - v[1]) / (v[1] - v[0]):.5f}")
    print(f"carry_frac = {frac:.5f}")


if __name__ == "__main__":
    main()
