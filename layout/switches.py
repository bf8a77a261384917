# switches: layout of the eight switches of the DAC (analog/switches.spice), IHP SG13G2.
# Run from the project root as `$PYTHON_EXE layout/switches.py`; writes build/gds/switches.gds.
#
# Arrangement. One slice per switch, side by side, in the order of the signal bus so that each bus net runs only over
# the slices that use it: phi4 (VIN-A), phiM (VREFM-A), phi3 (VREFN-A), phi2 (C1T-A), phi1 (C1T-VREFM), phi6 (B-VG),
# phiR (VOP-VG), phiF's series switch (FM-VOP), phiF (F-FM), the phiF trail (F-FM) and the trail's RC delay. Every
# slice has the same five rows, from the DAC side (bottom) to the far side (top):
#   R0  main PMOS and PMOS dummies in a VDD well, drawn upside down so that their sources and drains rise straight
#       into the bus channel (phiF's leakage PMOS XLPF in its own well on F)
#   bus A C1T VIN VREFM VREFN B VG F FM VOP: each switch's main devices and dummies land on it with no detour
#   R1  main NMOS and NMOS dummies (the C1T junction balance XJN1 in phi1's slice), aligned at their top
#   C1  the lifted gates g_*/e_*: each wholly in this channel, on one track
#   R2  the bootstraps: MGC, MT (in a well of its own on y_*, with MC), MXS, MGD, MXL, MPS; MC and MXS, whose gates
#       are the lifted node, are drawn upside down so that those gates also leave into C1
#   C2  R2's other gates, the top and bottom plates x_*/y_*, VREFM
#   R3  drivers' PMOS and MPH in a VDD well
#   C3
#   R4  drivers' NMOS
#   C4  phase inputs P1..PF: the far side
# The digital drive (b_*, d_*, P*) stays in R3, R4, C2..C4 and the spines, away from the bus, where F, VG, B and C1T
# run. Sources and drains leave a normal row downwards on Metal2, gates upwards on Metal4 (an upside-down device the
# other way round), so a channel's Metal2 comes only from the row above it and its Metal4 only from the row below it,
# and no two terminals can meet. Every net takes one straight Metal3 track in each channel that it reaches; a net in
# several channels gets one Metal4 spine in its slice's spine zone (the slice's left edge, where no device lies). The
# bootstrap capacitors (cmim, Metal5 under TopMetal1) sit over their own slice's spine zone, just above the main
# switch: each contacted straight from the spines of x_* (bottom plate) and y_* (top plate, through a TopMetal1 tab).
# Substrate ties (ptap1) open and close every row that has NMOS, so no N+ lies more than 11 um from one; every well
# starts with its own tie. VDD and VSS take a full-width track in every channel, joined by spines at both ends.
import os
import re
import sys

import klayout.db as db

kp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kp, kp + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("switches")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "M1": (8, 0), "V1": (19, 0),
          "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TV1": (125, 0), "TM1": (126, 0), "M3.text": (30, 25)}
L = {name: ly.layer(*pair) for name, pair in LAYERS.items()}


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via(name, x, y):
    """Via1..Via4 are 0.19 um squares."""
    square(name, x, y, 0.095)


# ---- the schematic: every device's nets and size (this script places them; it writes no netlist) ---------------
DEVICES = {}
text = open("analog/switches.spice").read()
body = text[text.index(".subckt switches"):text.index(".ends")]
for line in body.splitlines():
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        continue
    params = dict(word.split("=") for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    DEVICES[words[0]] = {"model": nodes[-1], "nets": nodes[:-1], "w": float(params["w"].rstrip("u")),
                         "l": float(params["l"].rstrip("u")), "b": int(params.get("b", 0))}

# ---- slices: rows of instance names, hand-ordered so that the short local nets (q, s, x) stay short --------------
# A group in brackets is one well; the script opens each well with its ntap1 and each NMOS row with a ptap1.
def boot(k, e=False):
    """One bootstrap in R2, arranged so that its lifted node lies wholly in C1 (one track, no spine): MGC's and MT's
    drains leave downwards as in any row, and MC and MXS, whose gates it is, are drawn upside down (a caret), so that
    their gates leave downwards too."""
    p, c, t, ps = ("XE", "XEC", "XET", "XEPS") if e else ("XM", "XMC", "XMT", "XMPS")
    return [f"{p}GC{k}", [f"^{c}{k}", f"{t}{k}"], f"^{p}XS{k}", f"{p}GD{k}", f"{p}XL{k}", f"{ps}{k}"]


def slice_rows(k, main_n, main_p, r3, r4, dummy=True):
    """Rows of a slice with a bootstrap on the main switch and one on its dummies."""
    return {0: main_p, 1: list(main_n), 2: boot(k) + (boot(k, e=True) if dummy else []), 3: r3, 4: r4}


# Rows hold NMOS names and, in brackets, wells of PMOS (the script opens each well with its tie and each row that
# has NMOS with a ptap1 at both ends).
SLICES = [
    # phi4's MXS stack ends on A, so it stays in R1, where A's side reaches the bus directly
    ("phi4", {0: [["XMP4"]], 1: ["XMN4", "XMXS4", "XMXS4B"], 2: ["XMGC4", ["^XMC4", "XMT4"], "XMGD4", "XMXL4", "XMPS4"],
              3: [["XPI4A", "XPI4B", "XMPH4"]], 4: ["XNI4A", "XNI4B"]}, ["XCB4"]),
    ("phiM", {0: [["XMPM"]], 1: ["XMNM"], 2: ["XMGCM", ["^XMCM", "XMTM"], "^XMXSM", "XMGDM", "XMXLM"],
              3: [["XPIMA"]], 4: ["XNIMA"]}, ["XCBM"]),
    ("phi3", {1: ["XMN3", "XDN3"], 3: [["XPI3A", "XPI3B", "XPI3C"]], 4: ["XNI3A", "XNI3B", "XNI3C"]}, []),
    ("phi2", slice_rows("2", ["XDN2A", "XMN2", "XDN2C"], [["XDP2A", "XMP2", "XDP2C"]],
                        [["XPI2A", "XPI2B", "XMPH2", "XEPH2"]], ["XNI2A", "XNI2B"]), ["XCB2", "XEB2"]),
    ("phi1", {0: [["XMP1", "XJP1"]], 1: ["XMN1", "XJN1"], 2: ["XMGC1", ["^XMC1", "XMT1"], "^XMXS1", "XMGD1", "XMXL1"],
              3: [["XPI1A"]], 4: ["XNI1A"]}, ["XCB1"]),
    ("phi6", slice_rows("6", ["XMN6", "XDN6"], [["XMP6", "XDP6"]], [["XPI6A", "XPI6B", "XMPH6", "XEPH6"]],
                        ["XNI6A", "XNI6B"]), ["XCB6", "XEB6"]),
    ("phiR", slice_rows("R", ["XMNR", "XDNR"], [["XMPR", "XDPR"]], [["XPIRA", "XPIRB", "XMPHR", "XEPHR"]],
                        ["XNIRA", "XNIRB"]), ["XCBR", "XEBR"]),
    # phiF is a T (analog/switches.spice): the series switch FM-VOP in a slice of its own between phiR and the main,
    # so that VOP's bus track ends before F's begins and F's wiring never runs beside VOP's. Its 48u PMOS is drawn
    # as six 8u devices and its 14u NMOS as two 7u (LVS merges them), so that R0 and R1 keep their height; the NOR
    # that drives it has its 4u NMOS on PF as two 2u, so that R4 keeps its 2 um
    ("series", {0: [["XMPV/6a", "~XMPV/6b", "XMPV/6c", "~XMPV/6d", "XMPV/6e", "~XMPV/6f", "XDPV/3a", "XDPV/3b",
                     "XDPV/3c"]], 1: ["XMNV/a", "~XMNV/b", "XDNV"],
                2: boot("V"),
                3: [["XPVA", "XPVB", "XPIVB", "XMPHV"]], 4: ["XNVA/a", "XNVA/b", "XNVB", "XNIVB"]}, ["XCBV", "XCMV"]),
    # the main's 16u PMOS as two 8u devices and its 14u NMOS as two 7u, drawn so that the F sides face each other or
    # a dummy on F (a tilde swaps a device's source and drain), and the FM sides each other or a tie: F's strips
    # face FM, which holds its level while F floats (see QUIET)
    ("phiF", slice_rows("F", ["XMNF/a", "~XMNF/b", "XDNF"], [["~XMPF/a", "XMPF/b", "XDPF"], ["XLPF"]],
                        [["XPIFA", "XPIFB", "XMPHF", "XEPHF"]], ["XNIFA", "XNIFB"]), ["XCBF", "XEBF"]),
    # the trail's 2u NMOS and its dummy stand on R1's bottom: hung from the 8u row's top, the switch's source and
    # drain left side by side for 6 um more, about 0.8 fF of F to its other side (then VOP); their lifted gates take
    # the 6 um instead. The switch alone on the bottom put g_t's Metal4 beside the dummy's F exits (0.09 fF, -9 uV a
    # slot in bit_cycle)
    ("trail", slice_rows("T", ["_~XMNFT", "_XDNT"], [["~XMPFT", "XDPT"]],
                         [["XPIDA", "XPITS", "XPITA", "XPITB", "XMPHT", "XEPHT"]],
                         ["XNIDA", "XNITS", "XNITA", "XNITB"]), ["XCBT", "XEBT"]),
    # the delay's rppd stands in R1's place and rises through the empty rows of its slice; its 1 pF over it, tall
    # and narrow, from the bus channel up (see CAP_FROM)
    ("delay", {1: ["XRDT"]}, ["XCDT"]),
]
GLOBAL = ("VDD", "VSS")
PORTS = "VIN VREFM VREFN A B C1T VG F VOP P1 P2 P3 P4 P6 PM PR PF VDD VSS".split()

_cells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", params)
    return _cells[key]


def um(value):
    return f"{value:g}u"


# ---- items of a row: devices and ties, with their width and the x of their pins ---------------------------------
class Item:
    def __init__(self, kind, name, nets, w, well=None):
        self.kind, self.name, self.nets, self.w, self.well = kind, name, nets, w, well
        self.x = 0.0
        self.width = {"n": 0.81, "p": 0.81, "ptap": 0.5, "ntap": 1.0}.get(kind, 0.0)
        self.pins = []  # (dx, net, role): role 'sd', 'g' or 'tap'
        self.flip = False  # drawn upside down: gate down, source and drain up
        self.low = False


def mos(name):
    marks = name[:len(name) - len(name.lstrip("^~_"))]
    flip = "^" in marks
    mirror = "~" in marks  # drawn with source and drain swapped, so that its source faces its left neighbour
    low = "_" in marks  # in R1: stands on the row's bottom instead of hanging from its top (see bottom())
    name = name.lstrip("^~_")
    base = name.split("/")[0]
    dev = DEVICES[base]
    d, gate, s, b = dev["nets"]
    # a device drawn in parts: NAME/a and NAME/b are halves, NAME/4a .. NAME/4d quarters, NAME/6a .. sixths
    part = name.split("/")[1] if "/" in name else ""
    w = dev["w"] / (int(part[:-1]) if part[:-1] else 2) if part else dev["w"]
    kind = "n" if dev["model"] == "sg13_lv_nmos" else "p"
    item = Item(kind, name, dev["nets"], w, well=b if kind == "p" else None)
    item.pins = [(0.15, s if mirror else d, "sd"), (0.405, gate, "g"), (0.66, d if mirror else s, "sd")]
    item.flip = flip
    item.low = low
    return item


def tap(kind, net):
    item = Item(kind, f"{kind}_{net}", [net], 1.0 if kind == "ntap" else 1.0, well=net if kind == "ntap" else None)
    item.pins = [(0.25 if kind == "ptap" else 0.5, net, "tap")]
    return item


def rppd_item(name):
    dev = DEVICES[name]
    stripe = dev["l"]  # the schematic gives the PCell's l (one stripe) and its bends
    cell = pcell("rppd", {"w": um(dev["w"]), "l": um(stripe), "b": str(dev["b"]), "ps": "0.18u"})
    item = Item("rppd", name, dev["nets"], stripe)
    item.cell = cell
    box = cell.dbbox()
    pads = sorted((p.bbox().center().x, p.bbox().center().y) for p in
                  db.Region(cell.begin_shapes_rec(L["M1"])).merged().each())
    pads = [(x * ly.dbu, y * ly.dbu) for x, y in pads]
    item.dx0, item.dy0 = -box.left, -box.bottom  # origin offset so that the cell's box starts at the item's x, base
    item.width = box.width()
    item.pads = pads
    item.pins = [(pads[0][0] + item.dx0, dev["nets"][0], "res"), (pads[-1][0] + item.dx0, dev["nets"][1], "res")]
    return item


def pitch(a, b):
    """Centre-to-centre spacing of two neighbours in a row, from the rules they meet (Act.b, M2 space, pSD, NWell)."""
    if a.kind == "n" and b.kind == "n":
        return 1.1
    if a.kind == "ptap" and b.kind == "n":
        return 0.9
    if a.kind == "n" and b.kind == "ptap":
        return 1.1
    welled = ("p", "ntap")
    if a.kind in welled and b.kind in welled:
        if a.well != b.well:  # two wells on different nets: NW.b1 1.8 um of p-substrate between them
            return a.width + 0.31 + 1.9 + 0.31
        return {("p", "p"): 1.1, ("ntap", "p"): 1.5, ("p", "ntap"): 1.4}[(a.kind, b.kind)]
    return a.width + 0.9 + 0.3 * (a.flip or b.flip)  # a well's edge (0.31 out) and NW.d/NW.f to the next active


# ---- lay out every slice's rows in x ---------------------------------------------------------------------------
slices = []
x0 = 1.4  # block-edge spines for VDD and VSS to the left
for name, rows, caps in SLICES:
    sl = {"name": name, "rows": {}, "caps": caps, "x0": x0}
    # spine zone width: set after counting spines; first place rows relative to 0
    for r, spec in rows.items():
        items = []
        if spec and spec[0] == "XRDT":
            items = [rppd_item("XRDT")]
        else:
            for element in spec:
                if isinstance(element, list):  # a well: its tie, then its PMOS
                    items.append(tap("ntap", mos(element[0]).well))
                    items += [mos(n) for n in element]
                else:
                    items.append(mos(element))
            if any(item.kind == "n" for item in items):
                items = [tap("ptap", "VSS")] + items + [tap("ptap", "VSS")]
        x = 0.0
        for i, item in enumerate(items):
            if i:
                x += pitch(items[i - 1], item)
            item.x = x
        sl["rows"][r] = items
    slices.append(sl)
    x0 += 0  # placeholder, widths set below

placed = sorted(item.name.split("/")[0] for sl in slices for items in sl["rows"].values() for item in items
                if item.kind in ("n", "p", "rppd"))
placed += [c for sl in slices for c in sl["caps"]]
assert sorted(set(placed)) == sorted(DEVICES), set(DEVICES) ^ set(placed)

# channels: 0 below R0, 1 the bus (R0-R1), 2 C1 (R1-R2), 3 C2, 4 C3, 5 C4 (above R4)
NCH = 6


def exits(r, item):
    """(dx, net, channel, layer) of each pin: a normal row sends sources and drains down on Metal2 and gates up on
    Metal4; the upside-down R0 the other way round."""
    out = []
    for dx, net, role in item.pins:
        down = role in ("sd", "tap", "res")
        if r == 0 or item.flip:
            down = not down
        out.append((dx, net, r if down else r + 1, "M2" if down else "M4"))
    return out


# nets per channel and slice; spines
for sl in slices:
    sl["points"] = {}  # (channel, net) -> [x relative to the slice's rows]
    for r, items in sl["rows"].items():
        for item in items:
            for dx, net, ch, layer in exits(r, item):
                sl["points"].setdefault((ch, net), []).append(item.x + dx)
    cap_nets = []
    for c in sl["caps"]:
        cap_nets += DEVICES[c]["nets"][:2]
    sl["cap_nets"] = cap_nets

# which slice holds each net's spine: the slice of its capacitor, else where it reaches the most channels
spine_of = {}
for sl in slices:
    for net in sl["cap_nets"]:
        spine_of[net] = sl["name"]
reach = {}
for sl in slices:
    for (ch, net) in sl["points"]:
        reach.setdefault(net, {}).setdefault(sl["name"], set()).add(ch)
all_channels = {}
for net, by in reach.items():
    all_channels[net] = set().union(*by.values())
for net, chans in all_channels.items():
    if net in GLOBAL or net in spine_of or len(chans) < 2:
        continue
    order = [sl["name"] for sl in slices]
    spine_of[net] = max(reach[net], key=lambda s: (len(reach[net][s]), -order.index(s)))

# The lifted nodes (g_*, e_*: the switch gates; y_*, ye_*: the capacitors' top plates) set k = Cb/(Cb + load): each
# of their spines and tracks keeps 0.76 um of clear space on both sides instead of 0.26 um, which takes most of the
# side-wall coupling off them (a first cut at the 0.26 um pitch gave 13 to 28 fF on them, and phi4's Ron rose 50-fold).
# The drives b_*, d_* and p_* get the same spacing: b_* and d_* switch in opposite directions, and side by side their
# spines coupled 18 fF, which slowed b_*'s fall so that MGD still pulled the lifted node down while MT shared Cb into it.
SENSITIVE = re.compile(r"^(g|e|y|ye|b|d|p|pe)_")


def gap(a, b):
    return 1.0 if (a and SENSITIVE.match(a)) or (b and SENSITIVE.match(b)) else 0.5


# spine zone of each slice: each capacitor's bottom-plate and top-plate spines side by side (the plate lies over both,
# the top plate's TopMetal1 tab over its own), then the other spines
for sl in slices:
    nets = []
    for c in sl["caps"]:
        nets += [DEVICES[c]["nets"][1], DEVICES[c]["nets"][0]]
    nets += sorted(n for n, s in spine_of.items() if s == sl["name"] and n not in nets)
    offsets, at = [], 0.5
    for k, net in enumerate(nets):
        if k:
            at += gap(nets[k - 1], net)
        offsets.append(at)
    sl["spines"], sl["offsets"] = nets, offsets
    zone = (offsets[-1] if offsets else 0) + 1.3
    sl["zone"] = zone
    width = max([it.x + it.width for items in sl["rows"].values() for it in items] + [0])
    capw = max([DEVICES[c]["w"] + 2.2 for c in sl["caps"]] + [0])
    sl["width"] = max(zone + width + 1.0, capw + 0.5)

x = 1.6
for sl in slices:
    sl["x0"] = x
    sl["dx"] = x + sl["zone"]  # rows start after the spine zone
    sl["spine_x"] = {net: x + off for net, off in zip(sl["spines"], sl["offsets"])}
    x += sl["width"]
W = x + 1.6  # block width: VDD/VSS edge spines at both ends
EDGE = {"VDD": (0.5, W - 0.5), "VSS": (1.0, W - 1.0)}

# ---- tracks: one Metal3 interval per net and channel, packed onto as few track lines as fit -----------------
intervals = {ch: {} for ch in range(NCH)}
for sl in slices:
    for (ch, net), xs in sl["points"].items():
        xs = [sl["dx"] + v for v in xs]
        if net in spine_of:
            owner = next(s for s in slices if s["name"] == spine_of[net])
            xs.append(owner["spine_x"][net])
        lo, hi = intervals[ch].get(net, (1e9, -1e9))
        intervals[ch][net] = (min(lo, min(xs)), max(hi, max(xs)))
# a net with a spine must also have a track in the channels where only its capacitor is: none needed (spine ends)
# F, VG and B hold CF's and C2's charge while they float, and VOP moves by the residue (up to 0.3 V) while they do:
# every fF between VOP and F takes 1e-4 of the residue off CF a slot (bit_cycle on the extracted block at tt_27C_1v20:
# -2.0e-3 of (VOP - VREFM) a slot with 18.6 fF F-VOP and 2.5 fF VG-VOP beside each other in the bus).
# They take track lines of their own, each between two VSS lines, in every channel they reach. With phiF a T, F meets
# only FM (held while F floats), and VOP's bus track ends in the series switch's slice, before F's begins: the
# extraction has no F-VOP capacitance left (F-FM 7.9 fF, FM-VOP 10.4 fF).
QUIET = ("F", "VG", "B")
tracks = {}  # ch -> list of lists of (net, lo, hi)
for ch in range(NCH):
    lines = [[(net, 0.3, W - 0.3)] for net in GLOBAL]
    quiet = []
    for net, (lo, hi) in sorted(intervals[ch].items(), key=lambda kv: kv[1][0]):
        if net in GLOBAL:
            continue
        lo, hi = lo - 0.15, hi + 0.15
        if hi - lo < 0.8:
            mid = (lo + hi) / 2
            lo, hi = mid - 0.4, mid + 0.4
        if net in QUIET:
            for line in quiet:
                if line[-1][2] + 0.35 < lo:
                    line.append((net, lo, hi))
                    break
            else:
                quiet.append([(net, lo, hi)])
            continue
        # a lifted node shares its track line only with other lifted nodes (their lines get the wide spacing)
        for line in lines[2:]:
            if bool(SENSITIVE.match(line[0][0])) == bool(SENSITIVE.match(net)) and line[-1][2] + 0.35 < lo:
                line.append((net, lo, hi))
                break
        else:
            lines.append([(net, lo, hi)])
    # VOP's line first, under VDD's and VSS's, nearest R0, and F's line last, nearest R1: where a switch's two sides
    # leave a row beside each other, they part at once
    lines.sort(key=lambda ln: 0 if any(net == "VOP" for net, lo, hi in ln) else 1)
    # the shields run from just before the first quiet net to the block's right edge, where VSS's edge spine takes
    # them: full width, they put 11 fF more on A's and C1T's lines, which share charge (a C1/C2 ratio error)
    start = min([lo for line in quiet for net, lo, hi in line] + [W]) - 1.0
    # F's line last, nearest R1, so that the sources and drains of R1 leave beside each other for the shortest run
    for line in sorted(quiet, key=lambda ln: any(net == "F" for net, lo, hi in ln)):
        lines += [[("VSS", start, W - 0.3)], line]
    if quiet:
        lines.append([("VSS", start, W - 0.3)])
    tracks[ch] = lines

# ---- y: channels and rows from the bottom --------------------------------------------------------------------
TRACK = 0.5


def row_height(r):
    hs = [it.w for sl in slices for it in sl["rows"].get(r, []) if it.kind in ("n", "p")]
    hs += [1.0 for sl in slices for it in sl["rows"].get(r, []) if it.kind in ("ptap", "ntap")]
    return max(hs + [1.0])


track_y = {}
y = 0.4
ROW = {}
for ch in range(NCH):
    # bottom margin: the pads of the row below
    if ch == 1:
        y += 0.5  # R0's source/drain stacks end 0.135 above its top
    elif ch >= 2:
        y += 1.1  # gate stacks of a normal row reach 0.66 above its tallest device; Metal2 from above ends 0.145 under its track
    track_y[ch] = [y]
    for k in range(1, len(tracks[ch])):
        y += gap(tracks[ch][k - 1][0][0], tracks[ch][k][0][0])
        track_y[ch].append(y)
    if ch == NCH - 1:
        y += 0.6
        break
    r = ch  # the row above channel ch
    if r == 0:
        h = row_height(0)
        y += 0.9 + h  # gate pads of R0 hang 0.55 under its tallest device
        ROW[0] = y  # R0 is aligned at its top
    else:
        y += 0.5
        ROW[r] = y  # normal rows are aligned at their bottom
        y += row_height(r)
H = y

# ---- draw the devices and their pin stacks ---------------------------------------------------------------------
pin_at = []  # (net, x, y, channel, layer)


def stack(x, y, upto):
    """Vias from Metal1 up to Metal `upto` at one point, with the landing pads that Mn.d asks for."""
    via("V1", x, y)
    if upto >= 3:
        rect("M2", x - 0.13, y - 0.28, x + 0.13, y + 0.28)
        via("V2", x, y)
    if upto >= 4:
        rect("M3", x - 0.13, y - 0.28, x + 0.13, y + 0.28)
        via("V3", x, y)


def gate_contact(x, yc, ytip):
    """Poly head and contact over the gate's end, 0.3 um beyond the active (Cnt.e 0.14)."""
    rect("GatPoly", x - 0.15, yc - 0.15, x + 0.15, yc + 0.15)
    rect("GatPoly", x - 0.065, ytip, x + 0.065, yc)
    square("Cont", x, yc, 0.08)
    square("M1", x, yc, 0.17)


def bottom(r, h, low=False):
    """R0 hangs from its top (upside down); R1 is aligned at its top too, so that every gate of a lifted node meets C1
    within 0.7 um (a device marked low stands on R1's bottom); the other rows stand on their bottom."""
    if r == 0:
        return ROW[0] - h
    if r == 1 and not low:
        return ROW[1] + row_height(1) - h
    return ROW[r]


for sl in slices:
    for r, items in sl["rows"].items():
        for item in items:
            x = sl["dx"] + item.x
            if item.kind in ("n", "p"):
                cell = pcell("nmos" if item.kind == "n" else "pmos", {"w": um(item.w), "l": "0.13u", "ng": "1"})
                yb = bottom(r, item.w, item.low)
                top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(g(x), g(yb))))
                # source/drain Metal1 widened to 0.21 um for Via1 (V1.c) only over the via's 0.29 um at the end where
                # it leaves: along the rest of the device the kit's 0.16 um strips stay 0.35 um apart, not 0.3, which
                # takes about a sixth off the coupling of each switch's two sides
                ya = yb + item.w - 0.29 if (r == 0 or item.flip) else yb
                for sx in (0.15, 0.66):
                    rect("M1", x + sx - 0.105, ya, x + sx + 0.105, ya + 0.29)
                for dx, net, ch, layer in exits(r, item):
                    px = x + dx
                    upside = r == 0 or item.flip
                    if dx == 0.405:
                        if upside:
                            yc = yb - 0.38
                            gate_contact(px, yc, yb - 0.18)
                            stack(px, yc, 2)
                        else:
                            yc = yb + item.w + 0.38
                            gate_contact(px, yc, yb + item.w + 0.18)
                            stack(px, yc, 4)
                    else:
                        yc = yb + item.w - 0.145 if upside else yb + 0.145
                        stack(px, yc, 4 if upside else 2)
                    pin_at.append((net, px, yc, ch, layer))
            elif item.kind in ("ptap", "ntap"):
                if item.kind == "ptap":
                    cell = pcell("ptap1", {"w": "0.5u", "l": "1u"})
                    yb = bottom(r, 1.0)
                    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(g(x), g(yb))))
                else:
                    # the well tie drawn as ntap1 is (Activ, 3 x 3 Cont, Metal1) without its nBuLay: in the wide
                    # wells the deck's own generated nBuLay (NWell less 1 um) and ntap1's square met in slivers
                    # under 1 um (NBL.a)
                    yb = bottom(r, 1.0)
                    rect("Activ", x, yb, x + 1.0, yb + 1.0)
                    rect("M1", x + 0.08, yb + 0.03, x + 0.92, yb + 0.97)
                    for cx in (0.16, 0.5, 0.84):
                        for cy in (0.16, 0.5, 0.84):
                            square("Cont", x + cx, yb + cy, 0.08)
                for dx, net, ch, layer in exits(r, item):
                    px = x + dx
                    if item.kind == "ptap":
                        rect("M1", px - 0.105, yb + 0.03, px + 0.105, yb + 0.97)
                    yc = yb + 1.0 - 0.2 if r == 0 else yb + 0.2
                    stack(px, yc, 4 if r == 0 else 2)
                    pin_at.append((net, px, yc, ch, layer))
            elif item.kind == "rppd":
                yb = ROW[r]
                top.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(g(x + item.dx0), g(yb + item.dy0))))
                for (dx, net, role), (_, py) in zip(item.pins, (item.pads[0], item.pads[-1])):
                    for dxx, n2, ch, layer in exits(r, item):
                        if n2 == net:
                            break
                    yc = yb + item.dy0 + py
                    via("V1", x + dx, yc)
                    pin_at.append((net, x + dx, yc, ch, layer))
        # wells: one rectangle per run of PMOS/ntap1 on one net
        run = []
        for item in items + [None]:
            if run and (item is None or item.well != run[0].well):
                xs = sl["dx"] + run[0].x - 0.31, sl["dx"] + run[-1].x + run[-1].width + 0.31
                ys = [bottom(r, it.w if it.kind == "p" else 1.0) for it in run]
                ye = [y0 + (it.w if it.kind == "p" else 1.0) for y0, it in zip(ys, run)]
                rect("NWell", xs[0], min(ys) - 0.31, xs[1], max(ye) + 0.31)
                run = []
            if item is not None and item.well:
                run.append(item)

# ---- tracks and the exits onto them ------------------------------------------------------------------------------
track_of = {}  # (ch, net) -> list of (y, lo, hi)
for ch, lines in tracks.items():
    for k, line in enumerate(lines):
        for net, lo, hi in line:
            yt = track_y[ch][k]
            rect("M3", lo, yt - 0.12, hi, yt + 0.12)
            track_of.setdefault((ch, net), []).append((yt, lo, hi))


def on_track(ch, net, x):
    for yt, lo, hi in track_of[(ch, net)]:
        if lo <= x <= hi:
            return yt
    raise ValueError(f"no track for {net} in channel {ch} at {x}")


for net, px, py, ch, layer in pin_at:
    yt = on_track(ch, net, px)
    lo, hi = min(py, yt) - 0.145, max(py, yt) + 0.145
    if hi - lo < 0.75:  # Mn.d: 0.144 um2 of a 0.2 um line
        hi = lo + 0.75 if yt > py else hi
        lo = hi - 0.75 if yt < py else lo
    rect(layer, px - 0.1, lo, px + 0.1, hi)
    via("V2" if layer == "M2" else "V3", px, yt)

# ---- capacitors on the spine zone, and the spines ----------------------------------------------------------------
spine_pts = {}  # (slice, net) -> list of y (Via3 onto tracks, Via4 onto plates)
cap_y0 = track_y[2][0]  # the first bootstrap capacitor starts at the bottom of C1, by the main switch's gate
# the delay's slice has no device below R1 and only the rppd (poly and Metal1) above it: its capacitor starts at the
# bus channel, so that the 1 pF stands tall and the slice stays as narrow as the rppd
CAP_FROM = {"delay": track_y[1][0] - 2.0}
for sl in slices:
    y = CAP_FROM.get(sl["name"], cap_y0)
    for c in sl["caps"]:
        dev = DEVICES[c]
        ytop, xbot = dev["nets"][:2]
        size, height = dev["w"], dev["l"]  # the PCell's w runs along x, its l along y
        # the top-plate tab (1.64 um of TopMetal1) must lie under the plate's own width (TM1.a): the plate starts
        # 1.2 um left of the top plate's spine, which puts the bottom plate's spine 0.2 um inside it
        mx, my = sl["spine_x"][ytop] - 1.2, y + 2.0
        cell = pcell("cmim", {"w": um(size), "l": um(dev["l"])})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(g(mx), g(my))))
        # bottom plate: Via4 from its spine, under the middle of the plate
        sx = sl["spine_x"][xbot]
        assert mx - 0.4 - 1e-6 <= sx <= mx + size + 0.4, (c, "bottom-plate spine outside the plate")
        via("V4", sx, my + height / 2)
        spine_pts.setdefault((sl["name"], xbot), []).append(my + height / 2)
        if ytop != "VSS":
            # top plate: a TopMetal1 tab under the capacitor, TopVia1 onto a Metal5 island clear of the plate
            tx = sl["spine_x"][ytop]
            ty = my - 1.2
            assert mx + 0.36 + 0.82 <= tx <= mx + size - 0.36 - 0.82, (c, "tab beside the top plate: a TM1.a notch")
            rect("TM1", tx - 0.82, my - 1.83, tx + 0.82, my + 0.9)
            square("TV1", tx, ty, 0.21)
            square("M5", tx, ty, 0.31)
            via("V4", tx, ty)
            spine_pts.setdefault((sl["name"], ytop), []).append(ty)
        y = my + height + 2.2
    sl["cap_top"] = y
H = max([H] + [sl["cap_top"] for sl in slices])

for sl in slices:
    for net in sl["spines"]:
        sx = sl["spine_x"][net]
        ys = list(spine_pts.get((sl["name"], net), []))
        for ch in range(NCH):
            if (ch, net) in track_of and (net in GLOBAL or spine_of.get(net) == sl["name"]):
                yt = on_track(ch, net, sx)
                ys.append(yt)
                via("V3", sx, yt)
        assert len(ys) >= 2, (sl["name"], net)
        rect("M4", sx - 0.12, min(ys) - 0.145, sx + 0.12, max(ys) + 0.145)
for net, xs in EDGE.items():
    for sx in xs:
        ys = []
        for ch in range(NCH):
            for yt, lo, hi in track_of[(ch, net)]:  # VSS: its own line and the shields beside F, VG and B
                if lo <= sx <= hi:
                    ys.append(yt)
                    via("V3", sx, yt)
        rect("M4", sx - 0.12, min(ys) - 0.145, sx + 0.12, max(ys) + 0.145)

# ---- port labels: on each port's Metal3 track (the bus for the signals, the far side for the phases) -----------
for port in PORTS:
    chans = [ch for ch in range(NCH) if (ch, port) in track_of]
    ch = 1 if 1 in chans else max(chans)
    yt, lo, hi = track_of[(ch, port)][0]
    top.shapes(L["M3.text"]).insert(db.DText(port, db.DTrans(g((lo + hi) / 2 if port not in GLOBAL else 2.0), g(yt))))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/switches.gds")
print(f"switches: {W:.2f} x {H:.2f} um, {sum(1 for _ in top.each_inst())} instances")
