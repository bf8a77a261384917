"""Charge errors of the bit cycles, and the settling of integrator steps.

Times follow the slot table (architecture.md, "Sequence"): h = 250 ns; in a
bit slot the strobe rises at h5, the slot ends at h24 (the next slot's h0).
"""
import numpy as np

from .codes import BITS
from .wave import WaveError, rising_edges, value_at

H_S = 250e-9
GUARD_S = 10e-9     # read a level this long before the edge that ends it


def bit_cycle_errors(table, vdd, code, t_from, t_to):
    """Error of each bit cycle of one conversion, in volts on VOP.

    A kept bit: VOP at the slot's end less VOP at its strobe (the C2 reset
    with CF held aside should leave CF's charge alone). A stepped-back bit
    (slots 2..10): VOP at the slot's end less VOP at its start (A goes from
    VREFN to the share level and back, which nets zero charge on CF whatever
    the C1/C2 ratio). Returns (kept errors, stepped-back errors) as lists of
    (slot, error).
    """
    t = table["time"]
    vop = table["v(xcore.vop)"]
    st = rising_edges(t, table["v(strobe)"], 0.5 * vdd)
    st = st[(st >= t_from) & (st < t_to)]
    if st.size != BITS:
        raise WaveError(f"{st.size} strobes in the frame, {BITS} expected")
    kept, stepped = [], []
    for j, ts in enumerate(st):
        bit = (code >> (BITS - 1 - j)) & 1
        v_start = value_at(t, vop, ts - 5 * H_S - GUARD_S)[0]
        v_strobe = value_at(t, vop, ts - GUARD_S)[0]
        v_end = value_at(t, vop, ts + 19 * H_S - GUARD_S)[0]
        if bit:
            kept.append((j + 1, float(v_end - v_strobe)))
        elif j > 0:
            stepped.append((j + 1, float(v_end - v_start)))
    return kept, stepped


def worst(errors):
    """The error of largest magnitude in a list of (slot, error); empty raises."""
    if not errors:
        raise ValueError("no bit cycle of this kind in the conversion")
    return max(errors, key=lambda se: abs(se[1]))


def step_error(t, v, t_edge, settle_s, t_final):
    """|v(t_edge + settle_s) - v(t_final)|: what is left of a step after settle_s."""
    if not t_edge + settle_s < t_final:
        raise ValueError("the final value must be read after the settling time")
    a, b = value_at(t, v, [t_edge + settle_s, t_final])
    return float(abs(a - b))
