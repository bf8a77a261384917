"""Post step of bench integ_step: error 200 ns after each 300 mV step, in mV."""
import os

import numpy as np

from tools.adcmeas.cycle import GUARD_S, H_S, step_error
from tools.adcmeas.wave import WaveError, read_wrdata, rising_edges

# stop time of the tran in benches/integ_step.sp: a shorter record is a run that stopped
T_STOP = 42e-6

SETTLE_S = 200e-9
# frame 0 up to the second reset (22.75 us), frame 1 from the end of its clearing cycles
FRAMES = [(12.25e-6, 22.75e-6), (34.25e-6, 42e-6)]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    tab = read_wrdata(os.path.join(run, "step.txt"), need=["v(pm)", "v(p3)", "v(xcore.vop)"],
                      until=T_STOP)
    report(tab, vdd)


def report(tab, vdd):
    """Print each step's error and err_mv, the worst, from a table of pm, p3 and VOP."""
    t, vop = tab["time"], tab["v(xcore.vop)"]
    pm = rising_edges(t, tab["v(pm)"], 0.5 * vdd)
    p3 = rising_edges(t, tab["v(p3)"], 0.5 * vdd)
    errs = []
    for k, (t0, t1) in enumerate(FRAMES):
        e = pm[(pm >= t0) & (pm < t1)]
        if e.size != 1:
            raise WaveError(f"frame {k}: {e.size} phiM edges, 1 expected")
        step = vop[np.searchsorted(t, e[0] + 5 * H_S)] - vop[np.searchsorted(t, e[0] - GUARD_S)]
        err = step_error(t, vop, e[0], SETTLE_S, e[0] + 5 * H_S - GUARD_S)
        print(f"# frame {k} transfer: step {step * 1e3:+.1f} mV, error {err * 1e3:.4f} mV")
        errs.append(err)
    # frame 1: the MSB step-back, the first phi3 edge after h8 of the MSB slot
    e1 = pm[(pm >= FRAMES[1][0]) & (pm < FRAMES[1][1])][0]
    b = p3[(p3 > e1 + 7 * H_S) & (p3 < e1 + 9 * H_S)]
    if b.size != 1:
        raise WaveError(f"frame 1: {b.size} step-back edges at h8, 1 expected (MSB must be 0)")
    step = vop[np.searchsorted(t, b[0] + 5 * H_S)] - vop[np.searchsorted(t, b[0] - GUARD_S)]
    err = step_error(t, vop, b[0], SETTLE_S, b[0] + 6 * H_S - GUARD_S)
    print(f"# frame 1 step-back: step {step * 1e3:+.1f} mV, error {err * 1e3:.4f} mV")
    errs.append(err)
    print(f"err_mv = {max(errs) * 1e3:.4f}")


if __name__ == "__main__":
    main()
