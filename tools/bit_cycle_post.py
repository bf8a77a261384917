"""Post step of bench bit_cycle: worst kept and stepped-back cycle error, in uV."""
import os
import sys

from tools.adcmeas.codes import decode
from tools.adcmeas.cycle import bit_cycle_errors, worst
from tools.adcmeas.wave import read_wrdata

# stop time of the tran in benches/bit_cycle.sp: a shorter record is a run that stopped
T_STOP = 77e-6

FRAME = (12.25e-6, 76.25e-6)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    need = ["v(eoc)", "v(strobe)", "v(xcore.vop)"] + [f"v(d{b})" for b in range(10)]
    table = read_wrdata(os.path.join(run, "cycle.txt"), need=need, until=T_STOP)
    _, codes = decode(table, vdd)
    if len(codes) != 1:
        sys.exit(f"bit_cycle: {len(codes)} conversions in the record, 1 expected")
    kept, stepped = bit_cycle_errors(table, vdd, codes[0], *FRAME)
    print(f"code = {codes[0]}")
    for slot, err in kept + stepped:
        print(f"# slot {slot}: {'kept' if (slot, err) in kept else 'stepped back'} {err * 1e6:+.2f} uV")
    ks, ke = worst(kept)
    ss, se = worst(stepped)
    print(f"keep_err_uv = {abs(ke) * 1e6:.3f}")
    print(f"step_err_uv = {abs(se) * 1e6:.3f}")


if __name__ == "__main__":
    main()
