# Layout of the op-amp (analog/opamp.spice) on SG13G2: writes build/gds/opamp.gds.
# Run from the project's root: $PYTHON_EXE layout/opamp.py
#
# Floorplan (x right, y up; um):
#   left column, bottom to top: the tail M5 as three rows of 26 fingers, the input pair M1/M2
#     (one diffusion, 2-finger units in ABBA order, a dummy finger at each end), the cascodes
#     M1C/M2C (1- and 2-finger units A|BB|AA|BB|AA|BB|A, so the centroids coincide) with M9 at
#     their left, M10 at the far left between the tie strips, then the n-well band: M11 and M8
#     (M11 in the well's leftward extension), the mirror M3/M4 (2-finger units ABBA ABBA, dummies
#     at the ends) and M6. Substrate-tie strips run between all NMOS rows (every part of every
#     N+ area lies within 6.6 um of a tie) and close into a ring at the ends; an n-well tie strip
#     runs along the top of the one well. Each dummy has gate, source and drain on one net (TAIL,
#     VSS or VDD), so LVS drops it.
#   right of it: the sink M7 (16 + 15 fingers) in line with the first two tail rows, CB above it
#     with XRB (rhigh bent into 10 stripes) beside it, then Rz and Cc at the right edge.
#   The pair's sources, drains and the cascodes sit on one vertical line (short TAIL, S1, S2);
#     X runs from the cascode drains straight up to the mirror and on to M6's gate, and reaches
#     CB's top plate and Rz on TopMetal1 (little capacitance to the substrate). INN leaves the
#     pair's bottom gate bus to the left edge, on the side away from X and OUT.
import os
import sys

import klayout.db as db

kp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kp, kp + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("opamp")

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(level, text, x, y):
    rect(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(ly.layer(METAL[level][0], 25)).insert(db.DText(text, x, y))


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def stack(x, y, lo, hi):
    """One via a level from metal lo up to metal hi (6 = TopMetal1), centred on (x, y), with pads."""
    for level in range(lo, hi + 1):
        half = {6: 0.82, 5: 0.31 if hi == 6 else 0.2}.get(level, 0.2)
        rect(METAL[level], x - half, y - half, x + half, y + half)
        if level < hi:
            via = 0.21 if level == 5 else 0.095
            rect(VIA[level], x - via, y - via, x + via, y + via)


def hwire(level, x1, x2, y, width=0.4):
    rect(METAL[level], x1, y - width / 2, x2, y + width / 2)


def vwire(level, x, y1, y2, width=0.4):
    rect(METAL[level], x - width / 2, y1, x + width / 2, y2)


class Row:
    """A multi-finger MOS PCell with its active's lower-left corner at (x, y)."""

    def __init__(self, kind, x, y, wf, l, ng):
        pcell(kind, x, y, w=f"{wf * ng:g}u", l=f"{l:g}u", ng=ng)
        self.x, self.y0, self.y1, self.l, self.ng, self.p = x, y, y + wf, l, ng, l + 0.38
        self.cols = [x + 0.15 + i * self.p for i in range(ng + 1)]  # source/drain columns
        self.x1 = x + 0.3 + ng * self.p

    def gate(self, f):
        left = self.x + 0.34 + (f - 1) * self.p
        return left, left + self.l

    def strap(self, cols, dy, x1=None, x2=None):
        """A Metal2 strap across the row at y0 + dy, with a Via1 on each listed column."""
        y = self.y0 + dy
        xs = [self.cols[i] for i in cols]
        hwire(2, min(xs + [x1 or xs[0]]) - 0.2, max(xs + [x2 or xs[0]]) + 0.2, y)
        for cx in xs:  # widen the column's Metal1 so that the Via1 fits on it
            rect(METAL[1], cx - 0.13, self.y0, cx + 0.13, self.y1)
            rect(VIA[1], cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
        return y

    def bus(self, fingers, side, m1=True, tight=False):
        """Poly bus joining the listed gates beyond the top (side +1) or bottom (-1) edge, with a
        contact on each and a Metal1 strip over it. Returns the bus's centre line. tight: where
        every gate of the row joins it, the bus starts at the gates' end-cap (less poly over the
        field); otherwise it clears the other gates' end-caps by 0.27 um."""
        edge = self.y1 if side > 0 else self.y0
        a, b = (0.18, 0.48) if tight else (0.45, 0.85)
        near, far = (edge + a, edge + b) if side > 0 else (edge - b, edge - a)
        xs = [self.gate(f) for f in fingers]
        for a, b in xs:
            rect(POLY, a, edge, b, far if side > 0 else near)
            c = (a + b) / 2
            rect(CONT, c - 0.08, (near + far) / 2 - 0.08, c + 0.08, (near + far) / 2 + 0.08)
        rect(POLY, xs[0][0], near, xs[-1][1], far)
        if m1:  # 0.2 um clear of the columns' ends
            rect(METAL[1], xs[0][0], (near + far) / 2 - 0.13, xs[-1][1], (near + far) / 2 + 0.13)
        return (near + far) / 2

    def dummy(self, f, col, side, whole=False):
        """Tie dummy finger f's gate to its outer column col beyond the row's edge (whole: the pad
        spans both of its columns, where both run past that edge)."""
        y = self.bus([f], side, m1=False)
        a, b = self.gate(f)
        cx = self.cols[col]
        if whole:
            a, b = self.cols[f - 1] - 0.13, self.cols[f] + 0.13
        rect(METAL[1], min(a, cx - 0.13), y - 0.18, max(b, cx + 0.13), y + 0.18)
        rect(METAL[1], cx - 0.13, min(y, self.y0), cx + 0.13, max(y, self.y1))


def ptap(x, y, w, l):
    pcell("ptap1", x, y, w=f"{w:g}u", l=f"{l:g}u")
    rect(METAL[1], x + 0.08, y + 0.16, x + w - 0.08, y + l - 0.16)


# ---------------------------------------------------------------------------------------------
# Substrate ties: horizontal strips between the NMOS rows, and ring sides at x = 0 and 72 / 117.
STRIPS = [(0.0, 118.0), (7.5, 118.0), (15.0, 118.0), (22.5, 73.0), (36.6, 73.0), (50.1, 73.0)]
for y, x2 in STRIPS:
    ptap(0.0, y, x2, 1.0)
for (ya, _), (yb, _) in zip(STRIPS, STRIPS[1:]):
    ptap(0.0, ya + 1.0, 1.0, yb - ya - 1.0)  # left side of the ring
    ptap(72.0 if yb > 16 else 117.0, ya + 1.0, 1.0, yb - ya - 1.0)  # right side
rect(METAL[1], 0.08, 0.16, 0.92, 50.94)  # one Metal1 spine over the left side joins the strips
rect(METAL[1], 72.08, 15.16, 72.92, 50.94)
rect(METAL[1], 117.08, 0.16, 117.92, 15.84)
label(1, "VSS", 40.0, 0.5)

# ---------------------------------------------------------------------------------------------
# Tail M5: 78 fingers of 4u/2u as three rows of 26 (sources to the tie strip below, drains on a
# Metal2 strap, gates on a poly bus above). Sink M7: 31 fingers of 4u/2u as rows of 16 and 15,
# in line with the first two tail rows so that they share their tie strips.
tail_straps, sink_straps, vbn_buses, g7_buses = [], [], [], []
for y in (2.0, 9.5, 17.0):
    m5 = Row("nmos", 5.56, y, 4.0, 2.0, 26)
    for i in range(0, 27, 2):
        rect(METAL[1], m5.cols[i] - 0.08, y - 1.5, m5.cols[i] + 0.08, y)
    tail_straps.append(m5.strap(range(1, 26, 2), 2.0))
    vbn_buses.append(m5.bus(range(1, 27), +1, tight=True))
    rect(METAL[1], 3.6, vbn_buses[-1] - 0.13, m5.gate(1)[0] + 0.1, vbn_buses[-1] + 0.13)
    stack(3.9, vbn_buses[-1], 1, 3)
    if y < 15:
        m7 = Row("nmos", 76.0, y, 4.0, 2.0, 16 if y < 5 else 15)
        for i in range(0, m7.ng + 1, 2):
            rect(METAL[1], m7.cols[i] - 0.08, y - 1.5, m7.cols[i] + 0.08, y)
        sink_straps.append(m7.strap(range(1, m7.ng + 1, 2), 2.0, x2=120.0))
        g7_buses.append(m7.bus(range(1, m7.ng + 1), +1, tight=True))
        rect(METAL[1], m7.gate(m7.ng)[1] - 0.1, g7_buses[-1] - 0.13, 115.45, g7_buses[-1] + 0.13)
        stack(115.25, g7_buses[-1], 1, 3)
# VBN: the three gate buses joined on Metal3 at the left, and a Metal4 line along the tie strip
# at y = 15.5 to XRB.
vwire(3, 3.9, vbn_buses[0], vbn_buses[-1])
stack(3.9, 15.5, 3, 4)
hwire(4, 0.3, 121.57, 15.5)
label(4, "VBN", 0.5, 15.5)

# ---------------------------------------------------------------------------------------------
# Input pair: one diffusion of 50 fingers of 10u/1u. Fingers 1 and 50 are dummies (gate, source
# and drain on TAIL); fingers 2..49 form 24 units of two fingers that share a drain column, in
# the order ABBA ABBA ... (A = M1: INP, drain S1; B = M2: INN, drain S2), so both halves have the
# same centroid. INP's gates meet on a bus above the row, INN's on one below it.
pair = Row("nmos", 2.0, 25.0, 10.0, 1.0, 50)
units = ["ABBA"[u % 4] for u in range(24)]
tail_cols = [0, 50] + list(range(1, 50, 2))
s1_cols = [2 + 2 * u for u in range(24) if units[u] == "A"]
s2_cols = [2 + 2 * u for u in range(24) if units[u] == "B"]
pair_tail = pair.strap(tail_cols, 0.7)
pair_s2 = pair.strap(s2_cols, 8.6)
pair_s1 = pair.strap(s1_cols, 9.3)
a_fingers = [f for u in range(24) if units[u] == "A" for f in (2 + 2 * u, 3 + 2 * u)]
b_fingers = [f for u in range(24) if units[u] == "B" for f in (2 + 2 * u, 3 + 2 * u)]
inp = pair.bus(a_fingers, +1)
inn = pair.bus(b_fingers, -1)
pair.dummy(1, 0, +1)
pair.dummy(50, 50, +1)
stack(4.0, inp, 1, 2)
hwire(2, 0.3, 4.2, inp)
label(2, "INP", 0.5, inp)
stack(pair.gate(b_fingers[0])[0] + 0.3, inn, 1, 2)
hwire(2, 0.3, pair.gate(b_fingers[0])[0] + 0.5, inn)
label(2, "INN", 0.5, inn)
# TAIL: two Metal3 lines from the tail rows' straps up to the pair's.
for x in (20.0, 50.0):
    vwire(3, x, tail_straps[0], pair_tail)
    for y in tail_straps + [pair_tail]:
        stack(x, y, 2, 3)

# ---------------------------------------------------------------------------------------------
# Cascodes M1C/M2C (6 fingers of 10u/1u each): sources S1/S2 differ, so units cannot share a
# diffusion across devices; instances A1 BB AA BB AA BB A1 (one diffusion each) keep the centroids
# together, with a dummy finger (all on VSS) at each end. One VCN gate bus above.
CY = 38.6
order = [("D", 1), ("A", 1), ("B", 2), ("A", 2), ("B", 2), ("A", 2), ("B", 2), ("A", 1), ("D", 1)]
x, casc = 14.16, []
for dev, ng in order:
    casc.append((dev, Row("nmos", x, CY, 10.0, 1.0, ng)))
    x = casc[-1][1].x1 + 0.6
cols = {key: [] for key in ("S1", "X", "S2", "D2")}
for dev, row in casc:
    if dev == "D":
        row.dummy(1, 0, -1, whole=True)
        continue
    src, drn = ("S1", "X") if dev == "A" else ("S2", "D2")
    for i, cx in enumerate(row.cols):
        cols[drn if i % 2 else src].append(cx)
vss_dummy = [row for dev, row in casc if dev == "D"]
for row in vss_dummy:  # dummies: one Metal1 block joins both columns and the gate's pad to the
    # tie strip below (no narrow notch beside the strip's wide Metal1)
    rect(METAL[1], row.cols[0] - 0.13, 37.2, row.cols[1] + 0.13, CY - 0.47)
    for cx in row.cols:
        rect(METAL[1], cx - 0.13, 37.2, cx + 0.13, CY)
real = [row for dev, row in casc if dev != "D"]
vcn = None
for row in real:
    vcn = row.bus(range(1, row.ng + 1), +1, tight=True)
rect(METAL[1], 12.8, vcn - 0.13, real[-1].gate(real[-1].ng)[1], vcn + 0.13)


def cstrap(name, dy):
    y = CY + dy
    hwire(2, min(cols[name]) - 0.2, max(cols[name]) + 0.2, y)
    for cx in cols[name]:
        rect(METAL[1], cx - 0.13, CY, cx + 0.13, CY + 10.0)
        rect(VIA[1], cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
    return y


c_s1, c_s2, c_d2, c_x = cstrap("S1", 0.5), cstrap("S2", 1.2), cstrap("D2", 8.4), cstrap("X", 9.1)
for x, a, b in ((18.0, pair_s1, c_s1), (36.0, pair_s1, c_s1), (20.0, pair_s2, c_s2), (34.0, pair_s2, c_s2)):
    vwire(3, x, a, b)
    stack(x, a, 2, 3)
    stack(x, b, 2, 3)

# M9 (1u/2u, diode from VCN to TAIL) left of the cascodes: its drain column runs up on Metal1
# into the VCN bus; its source goes down on Metal3 to the pair's TAIL strap.
m9 = Row("nmos", 10.5, CY, 1.0, 2.0, 1)
g9 = m9.bus([1], +1, m1=False)
rect(METAL[1], m9.gate(1)[0], g9 - 0.18, m9.cols[1] + 0.13, g9 + 0.18)
rect(METAL[1], m9.cols[1] - 0.13, m9.y1, m9.cols[1] + 0.13, vcn + 0.18)
stack(m9.cols[0], CY + 0.5, 1, 3)
vwire(3, m9.cols[0], pair_tail, CY + 0.5)
stack(m9.cols[0], pair_tail, 2, 3)

# M10 (two fingers of 4u/2u, VBN to VCP) at the far left between the tie strips at y = 36.6 and
# 50.1: sources down to the lower strip on Metal1, gates on a bus above it fed by VBN's Metal3 line
# carried up from the tail rows, drain (VCP) up on Metal2 to M11's drain in the n-well band.
m10 = Row("nmos", 2.0, 40.0, 4.0, 2.0, 2)
for i in (0, 2):
    rect(METAL[1], m10.cols[i] - 0.08, 37.5, m10.cols[i] + 0.08, 40.0)
g10 = m10.bus([1, 2], +1, tight=True)
vwire(3, 3.9, vbn_buses[-1], g10)
stack(3.9, g10, 1, 3)
stack(m10.cols[1], 42.0, 1, 2)
vwire(2, m10.cols[1], 42.0, 46.5)
hwire(2, -4.35, m10.cols[1], 46.5)  # to M11's drain column at x = -4.35 (placed below)
vwire(2, -4.35, 46.5, 55.0)  # up to M11 (PY + 0.5, below)

# ---------------------------------------------------------------------------------------------
# n-well band: M8 (4u/2u), mirror M3/M4 (18 fingers of 10u/2u: dummies 1 and 18 on VDD, then
# units of two fingers ABBA ABBA, A = M3 drain D2, B = M4 drain X, all gates on D2), and M6
# (24 fingers of 10u/1u, drains OUT, gates X). Sources run up into the n-well tie strip.
PY = 54.5
rect(NWELL, -6.5, 53.0, 86.5, 67.5)  # reaches left past the ring for M11
pcell("ntap1", -6.0, 65.5, w="92u", l="1u")
rect(METAL[1], -5.92, 65.66, 85.92, 66.34)
label(1, "VDD", 40.0, 66.0)

m8 = Row("pmos", 2.0, PY, 4.0, 2.0, 1)
rect(METAL[1], m8.cols[0] - 0.08, PY + 4.0, m8.cols[0] + 0.08, 65.8)
mirror = Row("pmos", 6.0, PY, 10.0, 2.0, 18)
m6 = Row("pmos", 51.0, PY, 10.0, 1.0, 24)
for row, sources in ((mirror, range(1, 18, 2)), (m6, range(0, 25, 2))):
    for i in sources:
        rect(METAL[1], row.cols[i] - 0.08, row.y1, row.cols[i] + 0.08, 65.8)
mirror.dummy(1, 0, -1)
mirror.dummy(18, 18, -1)
for i in (0, 18):
    rect(METAL[1], mirror.cols[i] - 0.13, mirror.y1, mirror.cols[i] + 0.13, 65.8)
munits = ["ABBA"[u % 4] for u in range(8)]
m_d2 = mirror.strap([2 + 2 * u for u in range(8) if munits[u] == "A"], 0.5)
m_x = mirror.strap([2 + 2 * u for u in range(8) if munits[u] == "B"], 1.2, x2=50.2)
d2 = mirror.bus(range(2, 18), -1, tight=True)
for x in (10.0, 40.0):  # M3's diode: the D2 strap down to the gate bus
    vwire(2, x, d2, m_d2)
    stack(x, d2, 1, 2)
# M11 (4u/2u, diode on VCP) left of M8: source up into the tie strip; its drain column runs down
# into one Metal1 bus with both gates (VCP). M8's drain takes VCN on Metal3.
m11 = Row("pmos", -4.5, PY, 4.0, 2.0, 1)
rect(METAL[1], m11.cols[1] - 0.08, PY + 4.0, m11.cols[1] + 0.08, 65.8)
g8 = m8.bus([1], -1, tight=True)
m11.bus([1], -1, tight=True)
rect(METAL[1], m11.cols[0] - 0.13, g8 - 0.13, m8.gate(1)[1], g8 + 0.13)
rect(METAL[1], m11.cols[0] - 0.13, g8 - 0.13, m11.cols[0] + 0.13, PY + 0.5)
stack(m11.cols[0], PY + 0.5, 1, 2)  # VCP's Metal2 from M10
stack(m8.cols[1], PY + 2.0, 1, 3)
stack(12.9, vcn, 1, 3)
hwire(3, m8.cols[1], 12.9, vcn)
vwire(3, m8.cols[1], vcn, PY + 2.0)
# D2 and X between the cascodes' drains and the mirror.
for x, a, b in ((24.0, c_d2, m_d2), (30.0, c_d2, m_d2), (26.0, c_x, m_x), (32.0, c_x, m_x)):
    vwire(3, x, a, b)
    stack(x, a, 2, 3)
    stack(x, b, 2, 3)
# M6: gate bus X below, drain strap OUT near the top, carried right to Cc.
x6 = m6.bus(range(1, 25), -1, tight=True)
vwire(2, 50.2, x6, m_x)
hwire(2, 50.2, 52.0, x6)
stack(51.8, x6, 1, 2)
out6 = m6.strap(range(1, 25, 2), 9.2, x2=123.2)
label(2, "OUT", 100.0, out6)

# ---------------------------------------------------------------------------------------------
# Capacitors (top plate first in the schematic: Cc's top plate is OUT, CB's is X) and resistors.
pcell("cmim", 77.0, 17.1, w="36.5u", l="36.5u")  # CB: MIM 77..113.5 x 17.1..53.6
pcell("cmim", 126.5, 9.0, w="57.74u", l="57.74u")  # Cc: MIM 126.5..184.24 x 9..66.74
# X onto CB's top plate: M6's gate bus carried right and up, clear of CB's Metal5 plate.
rect(METAL[1], m6.gate(24)[1] - 0.1, x6 - 0.13, 91.0, x6 + 0.13)
vwire(1, 90.8, x6 - 0.13, 55.2)
stack(90.8, 55.2, 1, 6)
rect(METAL[6], 89.98, 53.0, 91.62, 56.0)
# XRB: rhigh 0.5u, ten stripes of 33.39u (b = 9; the model's leff equals the straight 340u of the
# schematic before the layout); both ends at the bottom: the left one G7, the right one VBN.
pcell("rhigh", 115.0, 17.8, w="0.5u", l="33.39u", b=9)
for x in (115.25, 121.37):
    rect(METAL[1], x - 0.23, 17.0, x + 0.23, 17.63)
stack(115.25, 17.25, 1, 5)
vwire(3, 115.25, g7_buses[0], 17.25)
rect(METAL[5], 113.8, 16.95, 115.45, 17.55)  # G7 onto CB's bottom plate
stack(121.37, 17.25, 1, 4)
vwire(4, 121.37, 15.5, 17.25)
# Rz: rppd 1u x 9.5u between CB and Cc; top end X (TopMetal1 from CB's plate), bottom end Z
# (Metal5 into Cc's bottom plate).
pcell("rppd", 123.5, 43.02, w="1u", l="9.5u")
for y in (42.74, 52.8):
    rect(METAL[1], 123.52, y - 0.25, 124.48, y + 0.25)
stack(124.0, 52.8, 1, 6)
rect(METAL[6], 112.0, 51.98, 124.82, 53.62)
stack(124.0, 42.74, 1, 5)
rect(METAL[5], 123.6, 42.4, 126.2, 43.1)
# OUT onto Cc's top plate: from M6's strap at its top-left corner, from M7's straps at its
# bottom-left corner.
stack(123.0, out6, 2, 6)
rect(METAL[6], 122.18, out6 - 0.82, 128.0, out6 + 0.82)
stack(119.8, sink_straps[1], 2, 6)
vwire(3, 119.8, sink_straps[0], sink_straps[1])
stack(119.8, sink_straps[0], 2, 3)
rect(METAL[6], 118.98, sink_straps[1] - 0.82, 128.0, sink_straps[1] + 0.82)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/opamp.gds")
print("build/gds/opamp.gds", top.dbbox())
