#!/usr/bin/env python3
"""DAC layout (analog/dac.spice): C1, C2 and CF as one common-centroid array of cmim units, with the trim.

Run from the project root as `$PYTHON_EXE layout/dac.py`; writes build/gds/dac.gds (never committed).

Arrangement (all dimensions in um). The drawing keeps the nodes that move in a bit cycle (C1T, A, and the trim's
x and t0..t3) away from the charge-sensitive ones (B, VG, F): C1T moves by up to 150 mV at each share and at each
recharge of C1, A in each C2 reset while F floats, and 1 fF from either to B, VG or F puts about 15 uV on CF, against
20 uV a slot in all (architecture.md, Budgets). Magic's extraction (sidehalo 8 um) is the measure.
- Core, columns 0-7 x rows 0-5 of Cu (cap_cmim 20.36 x 20.36) at a 26 um column pitch: C1 15, C2 16, CF 16
  and one dummy. Each unit has a partner of the same capacitor at the point mirrored through the centre; the
  one C1 unit without a partner is paired with the dummy, the pair next to the centre, so C1's centroid is
  0.05 pitch off it and C2's and CF's are on it. Interleaved: no two neighbours in a row belong to the same
  capacitor.
- C1's top plate is VREFN and its bottom plate C1T (analog/dac.spice): the TopMetal1 top plates of a row face
  each other across the column gaps, where C1T coupled 40 fF into B and 31 fF into VG (first cut). As a
  bottom plate C1T lies under its own VREFN top plate; its plate's load to the substrate and shields (about
  40 fF more on C1T) is absorbed by the trim, like any load on C1T.
- Column 8: the bridge, beside C1's units at their pitch and orientation, 6 um further out: Cb's 5 Cu (top
  plates on x, bottom plates on C1T) and Cfix's unit (x, VREFN; cmim 18.0 x 18.0, centred in a Cu slot: its size
  sets the trim's centre, analog/dac.spice). The bridge needs no common centroid: a gradient error e on Cb moves
  C1 by e/80 and on Cfix's unit by e/25, which the trim covers. So x stays in one column.
- A ring of 34 dummy units (both plates on VSS: LVS drops them as shorted) surrounds columns 0-8, so every
  unit has the same neighbours and channels on all four sides.
- Shields: in every gap between columns, ring to ring, a Metal5 VSS line (0.8 wide, 1.82 from each plate) and over
  it a TopMetal1 VSS line (1.64 wide, 2.1 from each top plate, TopVia1 at each row's middle). So no Metal5 plate of
  C1T, A or F faces another directly, the top plates of neighbouring columns (B, VG, VREFN, x) have VSS between
  them, and so does a bottom plate's edge and its neighbour's top plate. The gap before column 8 has the pair
  beside column 7 and a Metal5 line beside column 8: x's top plates see no B or VG.
- Between rows, channels alternate. A B channel (13.5 MIM to MIM) holds Metal4 buses of the moving bottom nets
  only: A, VSS (the dummies; between A and C1T, since C1T floats while A moves in a C2 reset), C1T, VREFN
  (Cfix), reached by Metal5 stubs. A T channel
  (22.6) holds TopMetal2 buses of the top-plate nets VREFN, VG, B, reached by TopMetal1 stubs, and F's bus in its
  middle: F, CF's bottom plate, is taken out of the plate's edge on the T channel's side (Metal5 stub, TopVia1,
  TopMetal1 stub). In the middle of the T channel F's bus is 9.7 um from every Metal5 plate, beyond Magic's halo;
  an F bus in Metal3 under a VSS Metal4 cover at the edges of the B channels (second cut, 1.8 um from the
  plates of A and C1T) still coupled 5 fF to each of them.
- Spines: the charge-sensitive nets leave the array to the left (TopMetal1 spines of F, VG, B), the moving ones
  and VREFN, VSS to the right (Metal5 spines of A, VSS, C1T, VREFN), where the trim is. No spine of one group
  runs beside or crosses a bus of the other. Buses end on their spines; spines run down to the block's lower
  edge, where the ports are. A's and C1T's runs from the array to their ports are on the same metal, with VSS's
  spine between them.
- x: the bridge's top plates joined by a TopMetal1 strip down column 8 (across the channels), and from
  there one TopMetal2 link, over the ring and the right-hand spines, to the trim's x bar.
- Trim, right of the spines, level with row 2: 17 units Ct (cap_cmim 3.065 x 3.065, each centred in the
  3.175 um footprint of the first drawing, so the planes, fence and strips keep their places) in two rows at 8 um
  pitch, in the Cu units' orientation, grouped by net (t3: 8, t2: 4, t1: 2, Cfix's 2 Ct on VREFN, t0: 1). Each
  unit has its own Metal5 plate inside a Metal5 fence on VREFN, and a Metal4 plane on x under its plate, so
  every unit carries the same load whatever its neighbours and the off-state residual of bit k scales with
  its 2^k units. Top plates on x by TopMetal1 strips and a bar that the x link reaches. Each group's via
  stack sits at the corner of one of its plates, right above its switch's drain. Substrate ties (ptap1)
  every 10 um in a row below the switches, on the VSS line; no well.
- Not shielded: where a stub crosses another net's bus (a TopMetal1 stub under a TopMetal2 bus of the T channel,
  among B, VG, F and VREFN; a Metal5 stub over a Metal4 bus of the B channel, among A, C1T, VREFN and VSS), F's
  bus beside VG's and B's (VG-F is in parallel with CF; B and VG are joined by phi6 but from the sampling
  instant to the MSB transfer), and the x link over the right-hand spines.
"""
import os
import sys

import klayout.db as db

kp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kp, kp + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("dac")

L = {name: ly.layer(n, 0) for name, n in [("Activ", 1), ("GatPoly", 5), ("Cont", 6), ("M1", 8), ("V1", 19), ("M2", 10),
                                           ("V2", 29), ("M3", 30), ("V3", 49), ("M4", 50), ("V4", 66), ("M5", 67),
                                           ("TV1", 125), ("TM1", 126), ("TV2", 133), ("TM2", 134)]}
LABEL = {"M2": 10, "M5": 67, "TM1": 126}  # a port's text on (metal, 25), its pin shape on (metal, 2)


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via4_pair(x, y):
    """Two Via4 (0.19) side by side, 0.31 apart: a Metal5 stub meets a Metal4 bus."""
    for dx in (-0.25, 0.25):
        rect("V4", x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)


def tv1(x, y):
    rect("TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def tv2(x, y):
    rect("TV2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def stack(x, y, low, high):
    """A via stack from Metal<low> up to Metal<high> (1..5) at (x, y), 0.5 um pads on the metals between."""
    cuts = {1: "V1", 2: "V2", 3: "V3", 4: "V4"}
    for m in range(low, high + 1):
        if m < 5:
            rect(f"M{m}", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if m < high:
            rect(cuts[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if high == 5:
        rect("M5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def port(name, metal, x1, y1, x2, y2):
    rect(metal, x1, y1, x2, y2)
    n = LABEL[metal]
    top.shapes(ly.layer(n, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(n, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# --- Main array ---------------------------------------------------------------------------------------
W = 20.36                  # Cu: 20.36 x 20.36 um of MIM (analog/dac.spice); its Metal5 plate is 0.6 larger all round
PX = 26.0                  # column pitch: 4.44 um between Metal5 plates, 5.84 between TopMetal1 plates: VSS shields
X8 = 6.0                   # extra gap before column 8 (the bridge, x): a VSS shield beside each column
GB, GT = 13.5, 22.6        # MIM-to-MIM across a B channel (bottom plates) and a T channel (top plates, and F)
cu = ly.create_cell("cmim", "SG13_dev", {"w": "20.36u", "l": "20.36u"})

# Unit map, rows 0 (bottom) to 5, columns 0-8. Row 5-r is row r reversed (point symmetry through the centre
# of columns 0-7), except (3,3): D, the partner of C1 at (4,2). Column 8 is the bridge: Q is one of Cb's 5 Cu
# (top x, bottom C1T), R is Cfix's unit (top x, bottom VREFN), smaller than Cu and centred in its slot.
MAP = ["C1 C2 CF C1 C2 CF C1 C2 Q",
       "C2 CF C1 C2 CF C1 C2 CF Q",
       "CF C1 C2 CF C1 C2 CF C1 R",
       "C1 CF C2 D  CF C2 C1 CF Q",
       "CF C2 C1 CF C2 C1 CF C2 Q",
       "C2 C1 CF C2 C1 CF C2 C1 Q"]
# (top plate = PLUS, bottom plate = MINUS). C1's top plate is VREFN and its bottom plate C1T: the TopMetal1 top
# plates of a row face each other across the column gaps, so the moving C1T must not be one of them; as a bottom
# plate it lies under its own VREFN top plate, beside Metal5 plates with a VSS line between.
NETS = {"C1": ("VREFN", "C1T"), "C2": ("B", "A"), "CF": ("VG", "F"), "Q": ("x", "C1T"), "R": ("x", "VREFN"),
        "D": ("VSS", "VSS")}
# B channels (Metal4 buses, offsets from the lower row's MIM edge) carry only the moving A and C1T, R's VREFN and
# the dummies' VSS, whose bus lies between A's and C1T's: C1T floats between one share and the next while A moves
# in each C2 reset (A-C1T was 54 fF with their buses and spines side by side, 6.5 fF with VSS between them). F,
# CF's bottom plate, is taken up into the T channels instead, to a bus in the middle beside B's and VG's, beyond
# Magic's 8 um halo from every Metal5 plate of A and C1T.
# R: cmim 18.0 x 18.0 (analog/dac.spice: with the trim's 2 Ct on VREFN, Cfix puts code 8 at C1 = A's load in
# this drawing, extracted), centred in its Cu slot, so column 8's pitch, channels and shields stay as drawn; its
# bottom plate's stub reaches in by RI.
WR = 18.0
RI = (W - WR) / 2
cr = ly.create_cell("cmim", "SG13_dev", {"w": f"{WR}u", "l": f"{WR}u"})
B_OFF = {"A": 4.4, "VSS": 6.4, "C1T": 8.4, "VREFN": 10.5}   # VSS 1.2 wide, between A and C1T
T_OFF = {"VREFN": 3.0, "VG": 7.0, "F": GT / 2, "B": GT - 7.0}   # TopMetal2, 2 um wide


# Rows -1 and 6 are the ring's; channels: B below rows 0, 2, 4, 6 and T below rows 1, 3, 5.
ybase = {-1: 0.0}
for r in range(0, 7):
    ybase[r] = ybase[r - 1] + W + (GB if r % 2 == 0 else GT)


def xbase(c):              # columns -1 and 9 are the ring's
    return (c + 1) * PX + (X8 if c >= 8 else 0.0)


def b_bus_y(r_lower, slot):
    return ybase[r_lower] + W + B_OFF[slot]


def t_bus_y(r_lower, slot):
    return ybase[r_lower] + W + T_OFF[slot]


b_used, t_used = {}, {}    # (lower row, bus) -> [x of the stubs]
for r in range(-1, 7):
    for c in range(-1, 10):
        ring = r in (-1, 6) or c in (-1, 9)
        kind = "D" if ring else MAP[r].split()[c]
        tnet, bnet = NETS[kind]
        x0, y0 = xbase(c), ybase[r]
        cx = x0 + W / 2
        inset = RI if kind == "R" else 0.0
        if kind == "R":
            place(cr, x0 + RI, y0 + RI)
        else:
            place(cu, x0, y0)
        if bnet == "F":
            # F: a Metal5 stub out of the plate's edge on the T channel's side, TopVia1 2.1 um outside the MIM,
            # and a TopMetal1 stub (1.85 from the unit's own top plate) to an F bus of the T channel. The top
            # plate's stub is at x -/+ 5, this one at x +/- 4.
            if r % 2 == 0:     # rows 0, 2, 4: T channel above
                rl, sx = r, cx - 8.7
                yt = t_bus_y(rl, "F")
                rect("M5", sx - 0.5, y0 + W, sx + 0.5, y0 + W + 2.9)
                tv1(sx, y0 + W + 2.4)
                rect("TM1", sx - 1.0, y0 + W + 1.75, sx + 1.0, yt + 1.0)
                t_used.setdefault((rl, "F"), []).append(sx)
            else:
                rl, sx = r - 1, cx + 8.7
                yt = t_bus_y(rl, "F")
                rect("M5", sx - 0.5, y0 - 2.9, sx + 0.5, y0)
                tv1(sx, y0 - 2.4)
                rect("TM1", sx - 1.0, yt - 1.0, sx + 1.0, y0 - 1.75)
                t_used.setdefault((rl, "F"), []).append(sx)
            tv2(sx, yt)
        else:
            # Bottom plate: Metal5 stub into the B channel, Via4 pair onto its bus. The row below a B channel uses
            # x - 5, the row above x + 5, so stubs from both sides never meet.
            lower = r % 2 != 0     # rows -1, 1, 3, 5: B channel above
            rl, sx = (r, cx - 5) if lower else (r - 1, cx + 5)
            slot = bnet
            yb = b_bus_y(rl, slot)
            if lower:
                rect("M5", sx - 0.5, y0 + W - inset, sx + 0.5, yb + 0.5)
            else:
                rect("M5", sx - 0.5, yb - 0.5, sx + 0.5, y0 + inset)
            via4_pair(sx, yb)
            b_used.setdefault((rl, slot), []).append(sx)
        if kind == "D":
            # Dummy: top plate to its own bottom plate (TopMetal1 strap, TopVia1 on the stub), both on VSS.
            near = y0 + W + 1.51 if lower else y0 - 1.51     # 1.3 um outside its MIM
            rect("TM1", sx - 1.0, y0 + W - 1.0 if lower else y0 + 1.0, sx + 1.0, near + 0.63 if lower else near - 0.63)
            tv1(sx, near)
            continue
        if tnet == "x":
            continue       # the bridge's top plates: joined down column 8 below
        # Top plate: TopMetal1 stub into the T channel, TopVia2 onto its TopMetal2 bus.
        if r % 2 == 0:     # rows 0, 2, 4: T channel above
            rl, sx = r, cx - 5
            yt = t_bus_y(rl, tnet)
            rect("TM1", sx - 1.0, y0 + W - 1.0, sx + 1.0, yt + 1.0)
        else:              # rows 1, 3, 5: T channel below
            rl, sx = r - 1, cx + 5
            yt = t_bus_y(rl, tnet)
            rect("TM1", sx - 1.0, yt - 1.0, sx + 1.0, y0 + 1.0)
        tv2(sx, yt)
        t_used.setdefault((rl, tnet), []).append(sx)

# x: a TopMetal1 strip down the middle of column 8, from row 0's top plate to row 5's.
XQ = xbase(8) + W / 2
rect("TM1", XQ - 1.0, ybase[0] + 1.0, XQ + 1.0, ybase[5] + W - 1.0)

# Shields, in every gap between columns, from the ring's bottom row to its top row: a Metal5 VSS line (0.8 wide,
# 1.82 from each plate), so that no Metal5 plate of C1T, A or F faces another's directly, and over it a TopMetal1
# VSS line (1.64 wide, 2.1 from each top plate; TopVia1 at each row's middle), between the top plates of columns
# and between a Metal5 plate's edge and its neighbour's top plate. The Metal5 lines reach the ring's dummy plates
# by tabs. The wide gap before column 8 has both beside column 7 and a Metal5 line beside column 8.
SW = 0.8
YR0, YR1 = ybase[-1] - 0.6, ybase[6] + W + 0.6


def shield(xl, tab_dx, tm1=True):
    rect("M5", xl, YR0, xl + SW, YR1)
    for yr in (ybase[-1], ybase[6]):            # tabs to a ring plate's edge, tab_dx away
        x1, x2 = (xl - tab_dx - 0.1, xl + 0.1) if tab_dx > 0 else (xl + SW - 0.1, xl + SW - tab_dx + 0.1)
        rect("M5", x1, yr + 9.68, x2, yr + 10.68)
    if tm1:
        xm = xl + SW / 2
        rect("TM1", xm - 0.82, YR0 + 0.7, xm + 0.82, YR1 - 0.7)
        for r in range(-1, 7):
            tv1(xm, ybase[r] + W / 2)


GAP = PX - W - 1.2         # between Metal5 plates
for c in range(-1, 9):
    left = xbase(c) + W + 0.6
    shield(left + (GAP - SW) / 2, (GAP - SW) / 2)
    if c == 7:
        right = xbase(8) - 0.6
        shield(right - (GAP + SW) / 2, -(GAP - SW) / 2, tm1=False)

# --- Spines and buses ---------------------------------------------------------------------------------
# The charge-sensitive nets (B, VG, F) leave the array to the left, the moving ones (A, C1T, x) and VREFN, VSS
# to the right, where the trim is: no spine of one group runs beside or crosses a bus of the other. VSS's spine
# stands between A's and C1T's.
XLEFT = {"F": -5.0, "VG": -9.0, "B": -13.0}                      # TopMetal1 spines, 2 wide, 2 apart
XRIGHT0 = xbase(9) + W + 0.6 + 3.0
XB = {"A": XRIGHT0 + 1.0, "VSS": XRIGHT0 + 5.0, "C1T": XRIGHT0 + 9.0, "VREFN": XRIGHT0 + 13.0}   # Metal5
YBOT = -12.0               # the ports' edge
TX0 = XB["VREFN"] + 11.0   # trim block's first Ct column
tops = {}
for (rl, slot), xs in b_used.items():
    y = b_bus_y(rl, slot)
    net = slot
    xe = XB[net]
    hw = 0.6 if net == "VSS" else 0.5
    rect("M4", min(xs) - 0.8, y - hw, xe + 0.8, y + hw)
    via4_pair(xe, y)
    tops[net] = max(tops.get(net, YBOT), y + 0.5)
for (rl, slot), xs in t_used.items():
    y = t_bus_y(rl, slot)
    net = slot
    if net == "VREFN":     # east, over the shields and the x strip, down to the VREFN spine (Metal5)
        rect("TM2", min(xs) - 1.0, y - 1.0, XB["VREFN"] + 1.0, y + 1.0)
        tv2(XB["VREFN"], y)
        rect("TM1", XB["VREFN"] - 1.0, y - 1.0, XB["VREFN"] + 1.0, y + 1.0)
        tv1(XB["VREFN"], y)
    else:                  # B, VG, F: west to their TopMetal1 spines
        rect("TM2", XLEFT[net] - 1.0, y - 1.0, max(xs) + 1.0, y + 1.0)
        tv2(XLEFT[net], y)
    tops[net] = max(tops.get(net, YBOT), y + 1.0)
for net, x in XB.items():
    rect("M5", x - 1.0, YBOT, x + 1.0, tops[net])
    port(net, "M5", x - 1.0, YBOT, x + 1.0, YBOT + 2.0)
for net, x in XLEFT.items():
    rect("TM1", x - 1.0, YBOT, x + 1.0, tops[net])
    port(net, "TM1", x - 1.0, YBOT, x + 1.0, YBOT + 2.0)

# --- Trim ---------------------------------------------------------------------------------------------
YX = ybase[2] + W - 1.5   # the x bar and the TopMetal2 link from column 8, near row 2's top: the trim's
                           # lines (Metal4 to the spines) then cross no B channel
rect("TM2", XQ - 1.0, YX - 1.0, TX0 + 2.0, YX + 1.0)
tv2(XQ, YX)
tv2(TX0 + 1.0, YX)
WT, PT = 3.175, 8.0        # a Ct's footprint, and its pitch: plates 4.375 wide, 3.625 apart (as first drawn)
WC = 3.065                 # Ct's MIM (analog/dac.spice), centred in the footprint: every plane, fence and strip
CI = (WT - WC) / 2         # below keeps its place, each 0.055 um further from the smaller plate
ct = ly.create_cell("cmim", "SG13_dev", {"w": f"{WC}u", "l": f"{WC}u"})
ROW_A, ROW_B = YX - 2.0 - WT, YX - 2.0 - WT - PT   # MIM bottoms; row A 1.0 below the x bar (MIM.e: 0.6)
# (net, first column, last column, rows, column of the via stack); t0 has row B of column 8 alone.
GROUPS = [("t3", 0, 3, 2, 1), ("t2", 4, 5, 2, 4), ("t1", 6, 6, 2, 6), ("VREFN", 7, 7, 2, 7), ("t0", 8, 8, 1, 8)]
# Every Ct has its own plate, and a Metal5 fence on VREFN (0.3 wide) runs in the middle of every gap between plates
# and round the outside, 1.66 um from each plate's edge. So each unit sees the same load to an AC ground whatever
# its neighbours, and the off-state residual of bit k scales with its units (about 2^k), as do the steps. Merged
# plates (a first cut) gave t0 about 1.4 fF a unit and t3 0.5, and steps of 0.083 to 0.112%; a fence 0.21 um
# from the plates gave 4.7 fF a unit and steps of 0.069 to 0.078%.
# Under each switched unit's plate lies a Metal4 plane on x (the unit's own top-plate node): most of the plate's
# downward load becomes capacitance in parallel with Ct instead of a residual to ground, which shrank every step
# when its bit was off (plate to substrate and fence: 1.4 fF a unit; steps then 0.082 to 0.095%). One plane a
# column, joined to the column's TopMetal1 strip above the plates (Via4, a Metal5 pad, TopVia1).
# A unit reaches its group through a Via4 at its plate's lower left corner, a Metal4 pad there (outside the plane)
# and Via3 to a Metal3 line under the rims.
def via(layer, x, y):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


for net, j0, j1, rows, js in GROUPS:
    for yrow in (ROW_B, ROW_A)[:rows]:
        for j in range(j0, j1 + 1):
            place(ct, TX0 + PT * j + CI, yrow + CI)
            if net != "VREFN":
                xc = TX0 + PT * j - 0.3
                via("V4", xc, yrow - 0.3)
                rect("M4", xc - 0.2, yrow - 0.5, xc + 0.2, yrow - 0.1)
                via("V3", xc, yrow - 0.3)
        if net == "VREFN":  # Cfix's Ct: plates joined to the fence below them
            rect("M5", TX0 + PT * j0 + 1.1, yrow - 2.4, TX0 + PT * j0 + 2.1, yrow + CI - 0.3)
        else:
            rect("M3", TX0 + PT * j0 - 0.5, yrow - 0.45, TX0 + PT * j1 - 0.1, yrow - 0.15)
    if rows == 2 and net != "VREFN":   # the two rows of a group joined in Metal3 in the stack's column
        rect("M3", TX0 + PT * js - 0.45, ROW_B - 0.45, TX0 + PT * js - 0.15, ROW_A - 0.15)
    if net == "VREFN":
        continue
    for j in range(j0, j1 + 1):        # the x planes, clear of the corner pads by 0.25
        x = TX0 + PT * j
        ytop = ROW_A + 4.9
        rect("M4", x + 0.15, ROW_B - 0.6, x + WT + 0.6, ytop)
        rect("M4", x - 0.6, ROW_B + 0.15, x + 0.15, ROW_B + WT + 0.6)
        rect("M4", x - 0.6, ROW_A + 0.15, x + 0.15, ROW_A + WT + 0.6)
        rect("M5", x + 1.1, ROW_A + 4.1, x + 2.1, ytop)
        via("V4", x + 1.6, ROW_A + 4.5)
        tv1(x + 1.6, ROW_A + 4.5)
for j in range(10):        # the fence's columns
    x = TX0 + PT * j - 2.56
    rect("M5", x, ROW_B - 2.56, x + 0.3, ROW_A + 5.74)
for y in (ROW_B - 2.56, ROW_A - 2.56, ROW_A + 5.44):      # and rows
    rect("M5", TX0 - 2.56, y, TX0 + PT * 8 + 5.74, y + 0.3)
TXL = TX0 - 3.5            # the block's left service column: stacks down to the VREFN and VSS lines
rect("M5", TXL, ROW_B - 2.56, TX0 - 2.26, ROW_B - 2.26)                # the fence to its via stack
stack(TXL, ROW_B - 2.41, 1, 5)
for j in range(9):         # top plates on x: a TopMetal1 strip a column, as wide as the footprint's Metal5 plate,
    # so that x covers each plate's rim as well (about 0.7 fF a unit in parallel with Ct, less of the plate's load on
    # the fence and substrate: each bit's step grows by some 5%, equally)
    rect("TM1", TX0 + PT * j - 0.6, ROW_B - 0.6, TX0 + PT * j + WT + 0.6, YX)
XK_DRAIN = TX0 + 71.5
rect("TM1", TX0 - 1.0, YX - 1.0, XK_DRAIN + 1.0, YX + 1.0)            # the x bar

# Switches: Activ bottoms on one line, each drain under its group's stack; sources on the VREFN line below.
YS = ROW_B - 0.3           # the stacks' centre: under the row-B plate's corner, on its Metal3 line
Y0 = YS - 4.0              # Activ bottom of every switch, below the fence
YVR, YVSS = Y0 - 0.45, Y0 - 1.15
rect("M1", TXL - 0.08, YVR, TXL + 0.08, ROW_B - 2.41)                  # the fence's stack to the VREFN line
STACK_X = {net: TX0 + PT * js - 0.3 for net, _, _, _, js in GROUPS}
SW = [("XS3", "2.4u", 2, STACK_X["t3"] - 0.66, "TRIM3"), ("XS2", "1.2u", 1, STACK_X["t2"] - 0.66, "TRIM2"),
      ("XS1", "0.6u", 1, STACK_X["t1"] - 0.66, "TRIM1"), ("XS0", "0.3u", 1, STACK_X["t0"] - 0.66, "TRIM0"),
      ("XK", "0.15u", 1, XK_DRAIN - 0.72, "VSS")]
for name, w, ng, xd, gate in SW:
    dev = ly.create_cell("nmos", "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)})
    place(dev, xd, Y0)
    act = db.DBox()
    for s in dev.each_shape(L["Activ"]):
        act += s.dbox
    at = Y0 + act.top
    if name == "XK":       # w = 0.15: dog-bone heads; strips at 0.07 and 0.64
        s_x, d_x, g_right = [xd + 0.15], xd + 0.72, xd + 0.5
    elif ng == 2:          # S D S: strips at 0.07, 0.58, 1.09
        s_x, d_x, g_right = [xd + 0.15, xd + 1.17], xd + 0.66, xd + 0.98
    else:
        s_x, d_x, g_right = [xd + 0.15], xd + 0.66, xd + 0.47
    # Gate: a poly bar above the fingers, contacted left of the device; Metal2 down to the port (or to VSS).
    rect("GatPoly", xd - 0.45, at + 0.1, g_right, at + 0.45)
    rect("Cont", xd - 0.38, at + 0.22, xd - 0.22, at + 0.38)
    rect("M1", xd - 0.45, at + 0.15, xd - 0.15, at + 0.45)
    rect("V1", xd - 0.395, at + 0.205, xd - 0.205, at + 0.395)
    if gate == "VSS":
        rect("M2", xd - 0.45, YVSS - 0.15, xd - 0.15, at + 0.45)
        rect("V1", xd - 0.395, YVSS - 0.095, xd - 0.205, YVSS + 0.095)
    else:
        rect("M2", xd - 0.45, YBOT, xd - 0.15, at + 0.45)
        port(gate, "M2", xd - 0.45, YBOT, xd - 0.15, YBOT + 2.0)
    for x in s_x:          # sources down to the VREFN line
        rect("M1", x - 0.08, YVR, x + 0.08, Y0 + 0.1)
    rect("M1", d_x - 0.08, at - 0.1, d_x + 0.08, YS)                     # drain up to its stack
    if name == "XK":       # x: from the bar down a TopMetal1 strip to TopVia1 over the stack
        stack(d_x, YS, 1, 5)
        rect("TM1", d_x - 1.0, YS - 1.0, d_x + 1.0, YX)
        tv1(d_x, YS)
    else:
        stack(d_x, YS, 1, 3)
rect("M1", TXL - 1.0, YVR - 0.15, XK_DRAIN + 1.0, YVR + 0.15)            # VREFN line
rect("M1", TXL - 1.0, YVSS - 0.15, XK_DRAIN + 2.0, YVSS + 0.15)          # VSS line
pt = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
for k in range(9):         # substrate ties, every 10 um: every part of every N+ area within 20 um of one
    place(pt, TXL + 1.0 + 10.0 * k, YVSS - 1.05)
# VREFN and VSS lines to their spines: stacks to Metal4, under the TopMetal1 spines.
stack(TXL, YVR, 1, 4)
rect("M4", XB["VREFN"] - 0.8, YVR - 0.15, TXL, YVR + 0.15)
via4_pair(XB["VREFN"], YVR)
stack(TXL - 0.75, YVSS, 1, 4)
rect("M4", XB["VSS"] - 0.8, YVSS - 0.15, TXL - 0.75, YVSS + 0.15)
via4_pair(XB["VSS"], YVSS)
# VDD: a port of the subcircuit that no device here uses; a labelled Metal2 pad at the ports' edge.
port("VDD", "M2", TX0 + 76.0, YBOT, TX0 + 78.0, YBOT + 2.0)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/dac.gds")
print("build/gds/dac.gds", top.dbbox())
