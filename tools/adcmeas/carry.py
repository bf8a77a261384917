"""The residue carried on CF from one conversion to the next (MODE = 1, R18).

With VIN above the top of the range every frame gives code 1023: every slot
keeps its bit, and the residue on CF grows from frame to frame. At the MSB
strobe of frame n, VOP - VREFM is Vn = s + lam * R[n-1], where R[n-1] is
VOP - VREFM at the end of frame n-1 (the residue left on CF), lam the
fraction of it that CF carries through the sampling slot and the MSB
transfer, and s what the sampling slot and the transfer add. s is the same in
frames 2 and 3 (neither resets CF, both follow a conversion to 1023), so
lam = (V3 - V2) / (R2 - R1), whatever CF started with.

R18's form (V3 - V2) / (V2 - V1) also needs frames 1 and 2 to take the same
charge off CF (Dn = Vn - Rn). Frame 1 did not while it was the first to close
phi2 after power-up: phi2's dummies, whose bootstraps charge only while phi2
is closed, then turned off from an unlifted gate (1.12 V against 1.37 V later
at tt_27C_1v20, read in a copy of the deck that saved it; not a committed
bench), and its second share sat about 170 uV higher. D1 - D2 was +299, +673,
+334 and -37 uV at tt_27C_1v20, ss_m40C_1v08, ss_85C_1v08 and ff_85C_1v32, and
that ratio read 1.055, 1.118, 1.055 and 0.984 where this one read 0.9998,
0.9998, 0.9997 and 0.9994. The sequencer's first clearing cycle now closes
phi2 (rtl/sar_seq.sv); at tt_27C_1v20 D1 - D2 is then -39.6 uV, R18's ratio
0.9929 and this one 0.9998. The post prints both; this one is judged, as it
assumes nothing of frame 1.
"""
from .codes import BITS, decode, strobe_values
from .cycle import GUARD_S, H_S
from .wave import WaveError, rising_edges, value_at

FRAMES = 3
FRAME_S = 64e-6             # 128 cycles of the 2 MHz clock
MSB_STROBE_H = 21           # h5 of slot 1, after the 16 h of the sampling slot
SLOT_END_H = 19             # a bit slot ends 19 h after its strobe
FULL_CODE = 1023
# VIN 5 mV above 0.85 V left 2.4 (ff_85C_1v32) to 6.3 mV more on CF each
# frame in the schematic runs; a growth under 0.5 mV is no residue to carry
# (CF reset, VOP clipped), and the fraction would be one small difference
# over another.
MIN_STEP_V = 0.5e-3


def frame_strobes(table, vdd, frame0_s, frames=FRAMES):
    """STROBE rises of each frame (frame n starts at frame0_s + n * FRAME_S);
    each frame's first must come at h21 (within one h)."""
    t = table["time"]
    st = rising_edges(t, table["v(strobe)"], 0.5 * vdd)
    out = []
    for n in range(frames):
        start = frame0_s + n * FRAME_S
        mine = st[(st >= start) & (st < start + FRAME_S)]
        if mine.size == 0:
            raise WaveError(f"no strobe in frame {n + 1} ({start:.3e} s on)")
        if abs(mine[0] - start - MSB_STROBE_H * H_S) > H_S:
            raise WaveError(f"first strobe of frame {n + 1} at {mine[0]:.4e} s, "
                            f"expected {start + MSB_STROBE_H * H_S:.4e} s")
        out.append(mine)
    return out


def carried_fraction(v, r):
    """(V3 - V2) / (R2 - R1): MSB strobe values of frames 1..3 and the
    residues at the ends of frames 1 and 2, in time order."""
    v = [float(x) for x in v]
    r = [float(x) for x in r]
    if len(v) != FRAMES or len(r) != FRAMES - 1:
        raise ValueError(f"{len(v)} MSB strobe values and {len(r)} residues, "
                         f"{FRAMES} and {FRAMES - 1} expected")
    if not v[1] - v[0] > 0:
        raise ValueError(f"V2 - V1 = {(v[1] - v[0]) * 1e6:.1f} uV: VOP at the MSB strobe "
                         "did not rise from frame 1 to frame 2")
    grew = r[1] - r[0]
    if not grew >= MIN_STEP_V:
        raise ValueError(f"R2 - R1 = {grew * 1e6:.1f} uV, at least {MIN_STEP_V * 1e6:.0f} uV "
                         "expected: the residue on CF did not grow from frame 1 to frame 2")
    return (v[2] - v[1]) / grew


def measure(table, vdd, frame0_s):
    """Codes, MSB strobe values, end residues and carried fraction of a
    three-frame record that stops after frame 3's MSB strobe.

    The record ends before frame 3's EOC (cycle 127), so it holds the codes of
    frames 1 and 2 only: both must be 1023 with ten strobes each, and frame
    3's MSB strobe must see VOP above VREFM (its decision 1).
    Returns (codes, [V1, V2, V3], [R1, R2], fraction); anything else raises.
    """
    _, codes = decode(table, vdd)
    if len(codes) != FRAMES - 1:
        raise ValueError(f"{len(codes)} codes in the record, {FRAMES - 1} expected "
                         "(frames 1 and 2; the record ends before frame 3's EOC)")
    bad = [(k + 1, c) for k, c in enumerate(codes) if c != FULL_CODE]
    if bad:
        raise ValueError("frame " + ", ".join(f"{k} gave {c}" for k, c in bad)
                         + f"; every frame must give {FULL_CODE}")
    st = frame_strobes(table, vdd, frame0_s)
    for n in range(FRAMES - 1):
        if st[n].size != BITS:
            raise WaveError(f"{st[n].size} strobes in frame {n + 1}, {BITS} expected")
    v = [float(strobe_values(table, vdd, s[0], s[0] + H_S)[0]) for s in st]
    t = table["time"]
    ends = [s[-1] + SLOT_END_H * H_S - GUARD_S for s in st[:FRAMES - 1]]
    r = [float(x) for x in value_at(t, table["v(xcore.vop)"] - table["v(vrefm)"], ends)]
    if not v[2] > 0:
        raise ValueError(f"MSB strobe of frame 3 at VOP - VREFM = {v[2] * 1e6:.1f} uV: "
                         "its decision is not 1")
    return codes, v, r, carried_fraction(v, r)
