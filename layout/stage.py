import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, os.environ.get("STAGE_BUILD", "build"))
OUTPUT = os.path.join(FOLDER, "stage.gds")
PICTURE = os.path.join(FOLDER, "stage.png")

# DEVICE SIZES
# (w, l, ng) of a MOS, (wn, wp) of a transmission gate or inverter, in um
L_MIN = 0.13
CURRENT_SOURCE = (72.0, 0.5, 16)  # follower xcs
SERIES_SWITCH = (28.8, 0.13, 8)  # follower xs6
FOLLOWER = (14.4, 0.25, 4)  # follower xsf
RESET_SWITCH = (4.0, 0.2, 1)  # xsra, xsrb
DAC_SWITCH = (2.0, 0.13, 1)  # xs5a, xs5u, xs5m, xs5d
S1_S2 = (2.0, 3.0)  # NMOS on the boosted line, PMOS on PSEB
BOOST_DRIVER = dict(xkn=(2.0, L_MIN, 1), xkp=(6.0, L_MIN, 2), xmd1=(2.0, L_MIN, 1), xmd2=(2.0, L_MIN, 1), xmc=(2.0, L_MIN, 1),
                    xmq=(1.0, L_MIN, 1))
BOOST_WELL = dict(xmp=(6.0, L_MIN, 2), xw1=(1.0, L_MIN, 1), xw2=(1.0, L_MIN, 1))  # in a well of their own
S3 = (1.0, 3.0)
S4 = (2.0, 4.0)
SCAL_A = (0.5, 1.0)
SCAL_B = (1.0, 2.0)
S0 = (1.0, 0.3)
S7 = (0.5, 0.5)
MUX = (0.5, 1.0)
INVERTER = (0.5, 1.0)
NOR2 = (1.0, 3.0)
NOR3 = (2.0, 4.0)
NAND3 = (2.0, 4.0)
COMPARATOR_HIGH = (1.1, 3.9)  # input pair (wp, wn) of xcomphi, +75 mV
COMPARATOR_LOW = (3.9, 1.1)  # xcomplo, -75 mV
CAP_SIDE = 13.5  # xc1, xc2 of each half
BOOST_CAP_SIDE = 12.86  # xbst.xcb of each half

# LAYERS
POLY, CONT, M1, V1, M2, V2, M3 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4, V4, M5, TV1, TM1, NWELL = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (31, 0)
LABEL = {M1: (8, 25), M3: (30, 25)}

# RULES AND PITCHES
PITCH = 0.51  # between stubs, and from the last strip to the gate contact
TRACK = 0.5  # switch-block channel track pitch on Metal3
MAIN_TRACK = 0.88  # main channel track pitch on Metal3
WELL_GAP = 1.8  # NW.b1, between wells on different nets
TAP_CLEAR = 0.45  # extra room on either side of a tap in a device row
TAP_STEP = 8.0
PLATE = CAP_SIDE + 1.2  # Metal5 bottom plate of a cap_cmim
CAP_GAP = 2.6  # between a core column and its dummies, which the lanes cross
# Beyond the gap the lanes cross, the core plates keep well clear of other plates: the halves' top
# plates sit past Magic's 8 um side halo, and the dummies above C1 and below C2 back off to spare A.
AXIS_GAP = 6.8  # between the halves
OUTER_GAP = 4.5  # above C1 and below C2
LANE_GAP = 8.7  # between C1 and C2: the three lanes there, and the middle channel beside it, which carries the booster
LANE_DEPTH = dict(a=0.91, x=0.9, y=0.91, b=3.35)  # from the plate's edge
ISLAND = dict(a=1.9, x=1.6, y=1.9, b=3.2)  # tongue or tab, in from the plate's outer edge; a tongue lies wholly on the top plate's TopMetal1
ARRAY_DROP = 2.0  # from the VSS rail to the array
BLOCK_START = dict(upper=3.0, lower=1.0)  # from the array to the first switch column
LEAD_TAP = 1.3  # the upper block's well tap, in front of its first column
LANE_VIA = 0.5  # where a lane drops to its track, out from the array
INNER_PITCH = 1.4  # of the lower block's inner channel
RISER_PITCH = 0.6
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Mos:
    def __init__(self, name, kind, d, g, s, body, size, flip=False):
        self.name, self.kind, self.d, self.g, self.s, self.body = name, kind, d, g, s, body
        self.w, self.l, self.ng = size
        self.flip = flip  # drawn with its gate contact first


class Tap:
    """A well or substrate tie in a device row, on its own net."""

    def __init__(self, name, kind, net):
        self.name, self.kind, self.net = name, kind, net


# NETLIST
def nmos(name, d, g, s, size):
    return Mos(name, "nmos", d, g, s, "vss", size)


def pmos(name, d, g, s, size, body="vdd", flip=False):
    return Mos(name, "pmos", d, g, s, body, size, flip)


def s1_s2(name, plate):
    """S1 or S2: an NMOS on the boosted line beside a PMOS on PSEB, each of two fingers with the plate's
    node on their shared middle strip, which halves the junction on X and Y."""
    return [nmos(name + "n", plate, "bg", "vcmx", (S1_S2[0], L_MIN, 2)), pmos(name + "p", plate, "pseb", "vcmx", (S1_S2[1], L_MIN, 2))]


def tg(name, a, b, en, enb, size):
    return [nmos(name + ".xn", a, en, b, (size[0], L_MIN, 1)), pmos(name + ".xp", a, enb, b, (size[1], L_MIN, 1))]


def inverter(name, a, y, size=INVERTER):
    return [nmos(name + ".xn", y, a, "vss", (size[0], L_MIN, 1)), pmos(name + ".xp", y, a, "vdd", (size[1], L_MIN, 1))]


def nand(name, inputs, y, size):
    chain = ["vss"] + [f"{name}.mid{n}" for n in range(1, len(inputs))] + [y]
    parts = [nmos(f"{name}.xn{n}", chain[n + 1], a, chain[n], (size[0], L_MIN, 1)) for n, a in enumerate(inputs)]
    return parts + [pmos(f"{name}.xp{n}", y, a, "vdd", (size[1], L_MIN, 1)) for n, a in enumerate(inputs)]


def nor(name, inputs, y, size):
    parts = [nmos(f"{name}.xn{n}", y, a, "vss", (size[0], L_MIN, 1)) for n, a in enumerate(inputs)]
    chain = ["vdd"] + [f"{name}.mid{n}" for n in range(1, len(inputs))] + [y]
    return parts + [pmos(f"{name}.xp{n}", chain[n + 1], a, chain[n], (size[1], L_MIN, 1)) for n, a in enumerate(inputs)]


# Nets of one stage_half by their role
HALVES = {
    "xhalfp": dict(ina="inp", inb="inn", out="outp", sel_up="force_minus", sel_mid="force_zero", sel_dn="force_plus"),
    "xhalfn": dict(ina="inn", inb="inp", out="outn", sel_up="force_plus", sel_mid="force_zero", sel_dn="force_minus"),
}
SHARED = dict(gin="sample_in", gin_b="sample_in_b", gcal="sample_cal", gcal_b="sample_cal_b")
BOOST = {"bg", "bk", "bt", "bm", "bw"}  # the booster's line, bottom and top plate, discharge midpoint and well
INTERNAL = {"a", "b", "x", "y", "dac", "tail"} | BOOST
# no column to the main channel; the line and the plates keep theirs, which join the two rows and reach Cb
LOCAL = INTERNAL - {"bg", "bk", "bt"} | {"out"}


def net_of(half, role):
    if role in HALVES[half]:
        return HALVES[half][role]
    if role in SHARED:
        return SHARED[role]
    if role in INTERNAL:
        return f"{half}.{role}"
    return role


def switches():
    """The two switch blocks of one half, as columns from the capacitor array outwards, nets by role.

    The upper block holds everything on A and the follower, beside the gap above C1; the lower one
    the switches on X, Y and B, beside the gap between C1 and C2.
    """
    # S7 must stay first in both rows, so its NMOS sits right under its PMOS for the bridge on OUT.
    upper = [
        tg("xs7", "out", "a", "pse", "pseb", S7) + tg("xs3", "a", "ina", "gin", "gin_b", S3)
        + tg("xscala", "a", "vcmx", "gcal", "gcal_b", SCAL_A)
        + [pmos("xsra", "a", "rsb", "vdd", RESET_SWITCH), Tap("xptapa", "ptap", "vss")],
        [pmos("xfol.xsf", "vss", "a", "out", FOLLOWER, body="out", flip=True), Tap("xfol.xtap", "ntap", "out")],
        [pmos("xfol.xs6", "out", "pab", "tail", SERIES_SWITCH), Tap("xntapf", "ntap", "vdd"),
         pmos("xfol.xcs", "tail", "vbp", "vdd", CURRENT_SOURCE)],
    ]
    lower = [
        s1_s2("xs1", "x") + tg("xs0", "x", "y", "pa", "pab", S0) + s1_s2("xs2", "y"),
        tg("xs4", "b", "inb", "gin", "gin_b", S4) + tg("xscalb", "b", "vcmx", "gcal", "gcal_b", SCAL_B)
        + [pmos("xsrb", "b", "rsb", "vdd", RESET_SWITCH), Tap("xntapb", "ntap", "vdd"), nmos("xs5a", "b", "pa", "dac", DAC_SWITCH),
           nmos("xs5u", "dac", "sel_up", "vrp", DAC_SWITCH), nmos("xs5m", "dac", "sel_mid", "vcmd", DAC_SWITCH),
           nmos("xs5d", "dac", "sel_dn", "vrn", DAC_SWITCH), Tap("xptapb", "ptap", "vss")],
        # the booster of S1 and S2, its capacitor drawn beside the block (boost_capacitor)
        [nmos("xbst.xkn", "bk", "pseb", "vss", BOOST_DRIVER["xkn"]), pmos("xbst.xkp", "bk", "pseb", "vdd", BOOST_DRIVER["xkp"]),
         nmos("xbst.xmd2", "bm", "pseb", "bk", BOOST_DRIVER["xmd2"]), nmos("xbst.xmd1", "bg", "vdd", "bm", BOOST_DRIVER["xmd1"]),
         nmos("xbst.xmc", "bt", "vdd", "vcmx", BOOST_DRIVER["xmc"]), nmos("xbst.xmq", "vdd", "bk", "bg", BOOST_DRIVER["xmq"])],
        [pmos("xbst.xmp", "bg", "vcmx", "bt", BOOST_WELL["xmp"], body="bw"), pmos("xbst.xw1", "bw", "bg", "bt", BOOST_WELL["xw1"], body="bw"),
         pmos("xbst.xw2", "bw", "bt", "bg", BOOST_WELL["xw2"], body="bw"), Tap("xbst.xtap", "ntap", "bw")],
    ]
    return upper, lower


GROW = {"p": 1, "n": -1}  # the PMOS row rises from the inner channel, the NMOS row hangs below it

# (inner roles, channel of the PMOS row's other terminals, channel of the NMOS row's)
BLOCKS = {"upper": ({"a"}, "top", "middle"), "lower": ({"x", "y", "b", "dac"}, "middle", "bottom")}


def comparator(name, q, qb, pair):
    n = lambda net: f"{name}.{net}"
    clk, clkb = "psb", "ps"
    return [
        [nmos(n("xtail"), n("mid"), "vbc", "vss", (6.0, 0.5, 3)), nmos(n("xclock"), n("src"), clk, n("mid"), (2.0, L_MIN, 1)),
         nmos(n("xinp"), n("dip"), "inp", n("src"), (pair[0], L_MIN, 1)), nmos(n("xinn"), n("din"), "inn", n("src"), (pair[1], L_MIN, 1)),
         pmos(n("xrstp"), n("dip"), clk, "vdd", (0.5, L_MIN, 1)), pmos(n("xrstn"), n("din"), clk, "vdd", (0.5, L_MIN, 1))],
        [pmos(n("xlatch"), n("top"), clkb, "vdd", (2.0, L_MIN, 1)), pmos(n("xlpp"), n("outp"), n("outn"), n("top"), (1.0, L_MIN, 1)),
         pmos(n("xlpn"), n("outn"), n("outp"), n("top"), (1.0, L_MIN, 1)), nmos(n("xlnp"), n("outp"), n("outn"), "vss", (0.5, L_MIN, 1)),
         nmos(n("xlnn"), n("outn"), n("outp"), "vss", (0.5, L_MIN, 1)), nmos(n("xholdp"), n("outp"), n("dip"), "vss", (0.6, L_MIN, 1)),
         nmos(n("xholdn"), n("outn"), n("din"), "vss", (0.6, L_MIN, 1))],
        inverter(n("xbp1"), n("outp"), n("bufp"), (0.3, 0.6)) + inverter(n("xbn1"), n("outn"), n("bufn"), (0.3, 0.6)),
        inverter(n("xbp2"), n("bufp"), q, (0.8, 1.6)) + inverter(n("xbn2"), n("bufn"), qb, (0.8, 1.6)),
    ]


def dlatch(name, d, q, qb):
    x = name + ".x"
    return [tg(name + ".xin", d, x, "pa", "pab", (0.5, 0.5))
            + inverter(name + ".xqb", x, qb, (0.6, 1.2)) + inverter(name + ".xq", qb, q, (0.6, 1.2))
            + [nmos(name + ".xkn", q, "pab", x, (0.3, L_MIN, 1)), pmos(name + ".xkp", q, "pa", x, (0.3, L_MIN, 1))]]


def centre():
    return (dlatch("xlatchp", "force_plus", "dp", "dp_b")
            + [tg("xmuxpq", "high_q", "force_plus", "cal_b", "cal", MUX) + tg("xmuxpc", "fdp", "force_plus", "cal", "cal_b", MUX)]
            + [inverter("xinvcal", "cal", "cal_b") + nor("xnorin", ["psb", "rs", "cal"], "sample_in", NOR3)
               + nand("xnandin", ["ps", "rsb", "cal_b"], "sample_in_b", NAND3)]
            + [nor("xnorcal", ["psb", "rs", "cal_b"], "sample_cal", NOR3) + nand("xnandcal", ["ps", "rsb", "cal"], "sample_cal_b", NAND3)]
            + [nor("xnorz", ["force_plus", "force_minus"], "force_zero", NOR2)]
            + [tg("xmuxmc", "fdn", "force_minus", "cal", "cal_b", MUX) + tg("xmuxmq", "low_qb", "force_minus", "cal_b", "cal", MUX)]
            + dlatch("xlatchn", "force_minus", "dn", "dn_b"))


QUIET = {"inp", "inn"}
QUIET_ROLES = {"ina", "inb"}  # the same nets inside a switch block
PORTS = "inp inn outp outn dp dn ps psb pse pseb rs rsb pa pab cal fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss".split()


# CAPACITOR ARRAY
def cap_array(drawing, axis, top):
    """Four units in the middle of a 4 x 4 array, the rest dummies, with its top edge at top.

    Each half has its C1 over its C2 in the inner column on its own side. A leaves through the gap
    above C1, and X, B and Y through the gap between C1 and C2. Returns the lanes by role, as
    (role, distance in from the array's side, y), the same for both halves.
    """
    columns = [axis - AXIS_GAP / 2 - 2 * PLATE - CAP_GAP, axis - AXIS_GAP / 2 - PLATE, axis + AXIS_GAP / 2,
               axis + AXIS_GAP / 2 + PLATE + CAP_GAP]
    rows = [top - PLATE]
    for gap in (OUTER_GAP, LANE_GAP, OUTER_GAP):
        rows.append(rows[-1] - gap - PLATE)
    rows = rows[::-1]
    core = {(1, 2): ("a", "x"), (1, 1): ("y", "b"), (2, 2): ("a", "x"), (2, 1): ("y", "b")}
    cell_params = {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}
    for x in columns:
        for y in rows:
            drawing.pcell("cmim", cell_params, db.DTrans(db.DVector(x + 0.6, y + 0.6)))

    # DUMMY RING
    ring = [(c, r) for c in range(4) for r in range(4) if (c, r) not in core]
    middle = PLATE / 2
    for c, r in ring:
        for dc, dr in ((1, 0), (0, 1)):
            if (c + dc, r + dr) not in ring:
                continue
            x, y = columns[c] + middle, rows[r] + middle
            far_x, far_y = columns[c + dc] + middle, rows[r + dr] + middle
            drawing.box(M5, x - 1.0, y - 1.0, far_x + 1.0, far_y + 1.0)
            drawing.box(TM1, x - 1.0, y - 1.0, far_x + 1.0, far_y + 1.0)
            drawing.square(TV1, (x + far_x) / 2 if dc else x, (y + far_y) / 2 if dr else y, 0.21)

    # CORE PLATES
    # Each plate reaches its lane from the plate's edge: a top plate over a TopMetal1 tongue onto a
    # Metal5 island, a bottom plate through a Metal5 tab.
    lanes = []
    side_width = PLATE + CAP_GAP
    exits = {"a": (2, True), "x": (2, False), "y": (1, True), "b": (1, False)}  # (row, top plate)
    for half_column, inward in ((1, 1), (2, -1)):
        edge = columns[1] if half_column == 1 else columns[2] + PLATE
        across = lambda offset: edge + inward * offset
        for role, (row, top_plate) in exits.items():
            gap_edge = rows[row] if role == "x" else rows[row] + PLATE
            toward = -1 if role == "x" else 1
            into_gap = lambda offset: gap_edge + toward * offset
            offset, depth = ISLAND[role], LANE_DEPTH[role]
            lane_y = into_gap(depth)
            if top_plate:
                drawing.box(TM1, across(offset - 0.82), into_gap(-1.3), across(offset + 0.82), into_gap(depth + 0.63))  # onto the top plate's TopMetal1, 0.45 um in from its edge
                drawing.box(M5, across(offset - 0.45), into_gap(depth - 0.31), across(offset + 0.45), into_gap(depth + 0.31))
                drawing.square(TV1, across(offset), lane_y, 0.21)
            else:
                drawing.box(M5, across(offset - 0.5), into_gap(-0.5), across(offset + 0.5), into_gap(depth + 0.3))
            drawing.square(V4, across(offset), lane_y, 0.095)
            drawing.square(M4, across(offset), lane_y, 0.145)
            if half_column == 1:
                lanes.append((role, side_width + offset, lane_y))
    return lanes, (columns[0], rows[0], columns[3] + PLATE, top)


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("stage")
        self.variants = {}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, half_x, half_y=None):
        self.box(layer, x - half_x, y - (half_y or half_x), x + half_x, y + (half_y or half_x))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def pcell(self, name, params, trans):
        cell = self.variant(name, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        region.merge()
        return sorted((box.to_dtype(self.layout.dbu).bbox() for box in region.each()), key=lambda box: box.left)

    # VIAS
    def via1(self, x, y):
        self.square(V1, x, y, 0.095)
        self.square(M1, x, y, 0.105, 0.145)

    def stack(self, x, y):
        """Metal1 to Metal4 at one spot, leaving the Metal4 end to the caller."""
        self.via1(x, y)
        self.square(M2, x, y, 0.13, 0.28)
        self.square(V2, x, y, 0.095)
        self.square(M3, x, y, 0.13, 0.28)
        self.square(V3, x, y, 0.095)


def mos_geometry(drawing, device):
    params = {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.ng)}
    cell = drawing.variant(device.kind, params)
    strips = [(box.left + box.right) / 2 for box in drawing.shapes_of(cell, M1)]
    fingers = drawing.shapes_of(cell, POLY)
    return params, strips, fingers


def clear(wanted, taken):
    """True if no span of wanted comes within 0.4 um of a span in taken."""
    return all(high + 0.4 < low_taken or high_taken + 0.4 < low for low, high in wanted for low_taken, high_taken in taken)


def track_span(xs):
    """A track's ends, at least 0.8 um apart for the Metal3 area rule."""
    low, high = min(xs) - 0.15, max(xs) + 0.15
    short = max(0.0, 0.8 - (high - low)) / 2
    return low - short, high + short


def last_stub(drawing, device):
    """Offset of a device's rightmost stub, or of its right edge, from its origin."""
    if isinstance(device, Tap):
        return 1.0 + TAP_CLEAR
    _, strips, _ = mos_geometry(drawing, device)
    return strips[-1] + PITCH


def separate_well(device):
    return device.kind == "pmos" and device.body != "vdd" or device.kind == "ntap" and device.net != "vdd"


def place_columns(drawing, columns):
    """Give each device an origin, column by column, with NMOS and PMOS rows kept in step."""
    placed, x = [], 0.0
    for column in columns:
        lower = upper = x
        for device in column:
            row_x = upper if device.kind in ("pmos", "ntap") else lower
            if isinstance(device, Tap):
                row_x += TAP_CLEAR
            if separate_well(device):
                row_x = max(row_x, x + WELL_GAP + 0.4)
            placed.append((device, row_x))
            end = row_x + last_stub(drawing, device) + PITCH - 0.15
            if device.kind in ("pmos", "ntap"):
                upper = end
            else:
                lower = end
        x = max(lower, upper)
        if any(separate_well(device) for device in column):
            x += WELL_GAP + 1.0
    return placed, x


class Placement:
    """Maps a MOS's own x offsets to the layout, for a block drawn outwards from base."""

    def __init__(self, drawing, device, origin, base, sign):
        self.device, self.origin, self.base, self.sign = device, origin, base, sign
        self.params, self.strips, self.fingers = mos_geometry(drawing, device)
        self.extent = self.strips[-1] + PITCH + 0.15

    def x(self, offset):
        if self.device.flip:
            offset = self.extent - offset
        return self.base + self.sign * (self.origin + offset)

    def trans(self, y):
        mirrored = (self.sign < 0) != self.device.flip
        return db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(self.x(0), y))


# SWITCH BLOCKS
def row_of(device):
    return "n" if device.kind in ("nmos", "ptap") else "p"


def switch_plan(drawing, lanes, column_free):
    """Places one half's two switch blocks in their own coordinate u, outwards from the array.

    In each block the analog nets keep to an inner channel between the PMOS row above and the NMOS
    row below, on tracks in line with their lanes. Gates and the other terminals leave on the outer
    sides, into channels of their own, which a Metal4 column per net joins beyond the blocks.
    Every pin is kept as (role, u, y, block, row, face, kind).
    """
    lane_y = {role: y for role, _, y in lanes}
    lane_start = {role: -depth for role, depth, _ in lanes}  # u is 0 at the array's side
    placed, width = {}, 0.0
    for name, columns in zip(BLOCKS, switches()):
        placed[name], block_width = place_columns(drawing, columns)
        placed[name] = [(device, BLOCK_START[name] + origin) for device, origin in placed[name]]
        width = max(width, BLOCK_START[name] + block_width)
    placed["upper"].append((Tap("xntapl", "ntap", "vdd"), LEAD_TAP))

    # ROWS
    # The lower block's tracks close in on B's, so its stubs stay short.
    inner_y = dict(lane_y, x=lane_y["b"] + INNER_PITCH, y=lane_y["b"] - INNER_PITCH)
    inner_y["dac"] = inner_y["y"]
    edges, heights = {}, {}
    for name, (inner, _, _) in BLOCKS.items():
        levels = [inner_y[role] for role in inner]
        edges[name, "p"], edges[name, "n"] = max(levels) + 1.0, min(levels) - 0.7
        for row in "pn":
            sizes = [device.w / device.ng for device, _ in placed[name] if isinstance(device, Mos) and row_of(device) == row]
            sizes += [2.3 if row == "p" else 1.0 for device, _ in placed[name] if isinstance(device, Tap) and row_of(device) == row]
            heights[name, row] = max(sizes)

    # TERMINALS
    pins = []
    for name, (inner, _, _) in BLOCKS.items():
        for device, origin in placed[name]:
            row = row_of(device)
            edge, grow = edges[name, row], GROW[row]

            def face(role):
                if role in inner:
                    return "inner"
                return "bridge" if role == "out" and row == "n" else "outer"

            if isinstance(device, Tap):
                pins.append((device.net, origin + 0.5, edge + grow * (1.8 if row == "p" else 0.5), name, row, face(device.net), "tap"))
                continue
            place = Placement(drawing, device, origin, 0.0, 1)
            far = edge + grow * device.w / device.ng
            for index, strip in enumerate(place.strips):
                role = device.s if index % 2 == 0 else device.d
                y = edge + grow * 0.145 if face(role) == "inner" else far - grow * 0.145
                pins.append((role, place.x(strip), y, name, row, face(role), "strip"))
            y = edge - grow * 0.33 if face(device.g) == "inner" else far + grow * 0.33
            pins.append((device.g, place.x(place.strips[-1] + PITCH), y, name, row, face(device.g), "gate"))

    # INNER TRACKS
    spans = {}
    for role in inner_y:
        points = [u for other, u, *_ in pins if other == role]
        if role in lane_start:
            points.append(LANE_VIA)
        spans[role] = track_span(points)

    # COLUMNS
    outer = sorted({role for role, *_, face, _ in pins if face == "outer" and role not in LOCAL},
                   key=lambda role: (role not in ("vss", "vdd"), role))
    column_u, u = {}, width + 1.0
    for role in outer:
        if role in QUIET_ROLES:
            u += RISER_PITCH  # an empty column on either side of an input
        while not column_free(u):
            u += RISER_PITCH
        column_u[role] = u
        u += RISER_PITCH * (2 if role in QUIET_ROLES else 1)

    # OUTER TRACKS
    channel_of = {(name, "p"): top for name, (_, top, _) in BLOCKS.items()}
    channel_of.update({(name, "n"): bottom for name, (_, _, bottom) in BLOCKS.items()})
    starts = {"top": (edges["upper", "p"] + heights["upper", "p"] + 1.0, TRACK),
              "middle": (edges["upper", "n"] - heights["upper", "n"] - 1.0, -TRACK),
              "bottom": (edges["lower", "n"] - heights["lower", "n"] - 1.0, -TRACK)}
    outer_y = {}
    for channel, (start, step) in starts.items():
        members = [(role, u) for role, u, _, name, row, face, _ in pins if face == "outer" and channel_of[name, row] == channel]
        roles = sorted({role for role, _ in members}, key=lambda role: min(u for other, u in members if other == role))
        taken = [[], []] if channel == "top" else []
        hushed_spans = [[], []] if channel == "top" else []
        for role in roles:
            span = track_span([u for other, u in members if other == role] + ([column_u[role]] if role in column_u else []))
            hushed = role in QUIET_ROLES
            index = -1
            while True:
                index += 1
                if index == len(taken):
                    taken.append([])
                    hushed_spans.append([])
                if channel == "top" and ((role == "out") != (index == 0) or index == 1):
                    continue  # the follower output keeps the first track, with a free one above it
                beside = [other for other in (index - 1, index + 1) if 0 <= other < len(taken)]
                if clear([span], taken[index]) and all(clear([span], taken[other] if hushed else hushed_spans[other])
                                                       for other in beside):
                    break
            taken[index].append(span)
            if hushed:
                hushed_spans[index].append(span)
            outer_y[role, channel] = (start + step * index, span)
    floor = edges["lower", "p"] + heights["lower", "p"] + 1.0
    lowest = min(y for (_, channel), (y, _) in outer_y.items() if channel == "middle")
    assert lowest > floor, f"the middle channel needs {floor - lowest:.2f} um more"
    return dict(placed=placed, pins=pins, inner_y=inner_y, spans=spans, lane_start=lane_start, lane_y=lane_y, edges=edges,
                outer_y=outer_y, channel_of=channel_of, column_u=column_u)


def draw_switches(drawing, plan, half, base, sign):
    """Draws one half's switch blocks; returns the top of each outer net's column as (net, x, y)."""
    net = lambda role: net_of(half, role)
    edges, inner_y, outer_y, channel_of = plan["edges"], plan["inner_y"], plan["outer_y"], plan["channel_of"]
    x_of = lambda u: base + sign * u
    wells = {}

    # DEVICES
    for name, (inner, _, _) in BLOCKS.items():
        for device, origin in plan["placed"][name]:
            row = row_of(device)
            edge, grow = edges[name, row], GROW[row]
            if isinstance(device, Tap):
                x = x_of(origin + 0.5)
                y = edge + grow * (1.8 if row == "p" else 0.5)
                if row == "p":
                    # Sunk into the row, so the well it needs around it stays out of the channel.
                    wells.setdefault((name, device.net), []).append(db.DBox(x - 1.8, y - 1.8, x + 1.8, y + 1.8))
                drawing.pcell(device.kind + "1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(x - 0.5, y - 0.5)))
                continue
            place = Placement(drawing, device, origin, base, sign)
            far = edge + grow * device.w / device.ng
            drawing.pcell(device.kind, place.params, place.trans(min(edge, far)))

            # gate strap, on the inner side only where an analog net drives it
            side, outward = (edge, -grow) if device.g in inner else (far, grow)
            gate_x = place.x(place.strips[-1] + PITCH)
            ends = [place.x(finger.left) for finger in place.fingers] + [place.x(finger.right) for finger in place.fingers]
            drawing.box(POLY, min(ends + [gate_x - 0.15]), side + outward * 0.18, max(ends + [gate_x + 0.15]), side + outward * 0.48)
            drawing.square(CONT, gate_x, side + outward * 0.33, 0.08)
            drawing.square(M1, gate_x, side + outward * 0.33, 0.15, 0.17)

            # strip ends
            for index, strip in enumerate(place.strips):
                role = device.s if index % 2 == 0 else device.d
                side, outward = (edge, -grow) if role in inner else (far, grow)
                x = place.x(strip)
                drawing.box(M1, x - 0.105, side - outward * 0.29, x + 0.105, side + outward * 0.16)
            if row == "p":
                ends = sorted((place.x(-0.31), place.x(place.strips[-1] + 0.15 + 0.31)))
                wells.setdefault((name, device.body), []).append(db.DBox(ends[0], edge - 0.31, ends[1], far + 0.31))

    # VIAS AND STUBS
    # Stubs are Metal2, but an inner one from a PMOS row falls on Metal4 where it would cross a
    # Metal2 stub rising from the NMOS row, and an outer one from the lower PMOS row climbs on Metal4
    # into the middle channel, which it shares with the upper NMOS row.
    rising = [(u, name, role, inner_y[role] if face == "inner" else None) for role, u, _, name, row, face, _ in plan["pins"]
              if row == "n" and face in ("inner", "bridge")]

    def crossed(role, u, name):
        return any(abs(u - other_u) < 0.5 and other_name == name and (top is None or top > inner_y[role] - 0.3)
                   for other_u, other_name, other, top in rising)

    for role, u, y, name, row, face, kind in plan["pins"]:
        x = x_of(u)
        grow = GROW[row]
        high = row == "p" and (face == "inner" and crossed(role, u, name) or face == "outer" and name == "lower")
        if high:
            drawing.stack(x, y)
        elif kind == "gate":
            drawing.square(V1, x, y, 0.095)
        else:
            drawing.via1(x, y)
        if face == "inner":
            target, toward = inner_y[role], -grow
        elif face == "bridge":
            # The NMOS of S7 meets its PMOS, which sits right above it, on the PMOS strip's outer via.
            target = max(other_y for other, other_u, other_y, other_name, other_row, *_ in plan["pins"]
                         if other == role and abs(other_u - u) < 0.01 and other_name == name and other_row == "p")
            toward = 1
        else:
            target, toward = outer_y[role, channel_of[name, row]][0], grow
        layer, via = (M4, V3) if high else (M2, V2)
        drawing.box(layer, x - 0.1, y - toward * 0.145, x + 0.1, target + toward * 0.145)
        if face != "bridge":
            drawing.square(via, x, target, 0.095)

    # INNER TRACKS AND LANES
    for role, y in inner_y.items():
        low, high = plan["spans"][role]
        drawing.box(M3, x_of(low), y - 0.1, x_of(high), y + 0.1)
        if role in plan["lane_start"]:
            lane = plan["lane_y"][role]
            drawing.box(M4, x_of(plan["lane_start"][role]) - 0.1 * sign, lane - 0.1, x_of(LANE_VIA) + 0.145 * sign, lane + 0.1)
            drawing.box(M4, x_of(LANE_VIA) - 0.1, min(lane, y) - 0.1, x_of(LANE_VIA) + 0.1, max(lane, y) + 0.1)
            drawing.square(M4, x_of(LANE_VIA), y, 0.145)
            drawing.square(V3, x_of(LANE_VIA), y, 0.095)

    # OUTER TRACKS AND COLUMNS
    for (role, _), (y, span) in outer_y.items():
        drawing.box(M3, x_of(span[0]), y - 0.1, x_of(span[1]), y + 0.1)
        if role == "out":
            drawing.label(M3, net(role), x_of((span[0] + span[1]) / 2), y)
    tops = []
    for role, u in plan["column_u"].items():
        x = x_of(u)
        levels = [y for (other, _), (y, _) in outer_y.items() if other == role]
        for y in levels:
            drawing.square(V3, x, y, 0.095)
        drawing.box(M4, x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)
        tops.append((net(role), x, max(levels)))

    boost_capacitor(drawing, plan, x_of)

    # WELLS
    # A block's wells on VDD join into one, cut back from the follower's own well.
    layer = drawing.layout.layer(*NWELL)
    for name in BLOCKS:
        separate = db.Region()
        for (owner, body), boxes in wells.items():
            if owner == name and body != "vdd":
                whole = db.DBox()
                for box in boxes:
                    whole += box
                separate.insert(whole.to_itype(0.001))
        common = db.Region()
        for box in wells[name, "vdd"]:
            common.insert(box.to_itype(0.001))
        drawing.top.shapes(layer).insert(db.Region(common.bbox()) - separate.sized(int(WELL_GAP * 1000)))
        drawing.top.shapes(layer).insert(separate)
    return tops


def boost_capacitor(drawing, plan, x_of):
    """Draws the booster's Cb below the lower block's bottom channel, under the columns.

    The columns of the bottom plate (bk) and the top plate (bt) reach down to it: bk onto a Metal5
    tab of the bottom plate, bt along a Metal4 jog onto a Metal5 island and a TopMetal1 tongue over
    the top plate, as the core plates reach their lanes.
    """
    column_u, outer_y = plan["column_u"], plan["outer_y"]
    lowest = min(y for (_, channel), (y, _) in outer_y.items() if channel == "bottom")
    top = lowest - 3.0  # the plate's upper edge
    u_k, u_t = column_u["bk"], column_u["bt"]
    u_j = max(u_k, u_t) + 2.4  # where bt comes down, clear of bk's tab
    plate = BOOST_CAP_SIDE + 1.2
    u_low = min(u_k, u_t) - ISLAND["b"]
    left, right = sorted((x_of(u_low), x_of(u_low + plate)))
    drawing.pcell("cmim", {"w": f"{BOOST_CAP_SIDE:g}u", "l": f"{BOOST_CAP_SIDE:g}u"}, db.DTrans(db.DVector(left + 0.6, top - plate + 0.6)))
    level = lambda role: min(y for (other, _), (y, _) in outer_y.items() if other == role)
    # bottom plate
    x, depth = x_of(u_k), LANE_DEPTH["x"]
    drawing.box(M5, x - 0.5, top - 0.5, x + 0.5, top + depth + 0.3)
    drawing.square(V4, x, top + depth, 0.095)
    drawing.box(M4, x - 0.1, top + depth - 0.145, x + 0.1, level("bk") + 0.145)
    # top plate
    x, xj, depth, jog = x_of(u_t), x_of(u_j), LANE_DEPTH["a"], top + 2.0
    drawing.box(M4, x - 0.1, jog - 0.1, x + 0.1, level("bt") + 0.145)
    drawing.box(M4, min(x, xj) - 0.1, jog - 0.1, max(x, xj) + 0.1, jog + 0.1)
    drawing.box(M4, xj - 0.1, top + depth - 0.145, xj + 0.1, jog + 0.1)
    drawing.square(M4, xj, top + depth, 0.145)
    drawing.square(V4, xj, top + depth, 0.095)
    drawing.box(M5, xj - 0.45, top + depth - 0.31, xj + 0.45, top + depth + 0.31)
    drawing.square(TV1, xj, top + depth, 0.21)
    drawing.box(TM1, xj - 0.82, top - 0.9, xj + 0.82, top + depth + 0.63)


# MAIN ROW
def build():
    drawing = Drawing()
    left = comparator("xcomphi", "high_q", "high_qb", COMPARATOR_HIGH)
    right = comparator("xcomplo", "low_q", "low_qb", COMPARATOR_LOW)
    middle = centre()
    left_placed, left_width = place_columns(drawing, left)
    middle_placed, middle_width = place_columns(drawing, middle)
    right_placed, _ = place_columns(drawing, right)
    axis = left_width + middle_width / 2
    devices = [(device, x, False) for device, x in left_placed]
    devices += [(device, left_width + x, False) for device, x in middle_placed]
    devices += [(device, x, True) for device, x in right_placed]

    # ROW HEIGHTS
    lower_height = max(device.w / device.ng for device, _, _ in devices if device.kind == "nmos")
    upper_height = max(device.w / device.ng for device, _, _ in devices if device.kind == "pmos")
    lower_top = 0.0

    # TERMINALS
    pins = []  # (net, x, y, side): "lower" rises on Metal2, "riser" on Metal4, "upper" falls on Metal4

    def place_x(origin, local, mirrored):
        return 2 * axis - (origin + local) if mirrored else origin + local

    def terminals(device, origin, mirrored):
        _, strips, _ = mos_geometry(drawing, device)
        found = []
        for index, strip in enumerate(strips):
            found.append((device.s if index % 2 == 0 else device.d, place_x(origin, strip, mirrored)))
        found.append((device.g, place_x(origin, strips[-1] + PITCH, mirrored)))
        return found

    rail_of = {"nmos": "vss", "pmos": "vdd"}
    spans = {}
    for device, origin, mirrored in devices:
        for net, x in terminals(device, origin, mirrored):
            if net == rail_of[device.kind]:
                continue
            spans.setdefault(net, []).append((x, "upper" if device.kind == "pmos" else "lower"))

    # CAPACITOR ARRAY AND SWITCH BLOCKS
    lower_rail = lower_top - lower_height - 0.7
    lanes, array_box = cap_array(drawing, axis, lower_rail - 1.0 - ARRAY_DROP)
    ties = (array_box[0] + 2.0, array_box[2] - 2.0)  # the dummy ring's Metal5 posts down to the VSS rail
    busy = [x for points in spans.values() for x, side in points if side == "upper"]

    def free(x):
        return all(abs(x - other) > 0.5 for other in busy)

    plan = switch_plan(drawing, lanes, lambda u: free(array_box[0] - u) and free(array_box[2] + u))
    columns = draw_switches(drawing, plan, "xhalfp", array_box[0], -1)
    columns += draw_switches(drawing, plan, "xhalfn", array_box[2], 1)
    rails = [(net, x, y) for net, x, y in columns if net in ("vdd", "vss")]
    for net, x, y in columns:
        if net not in ("vdd", "vss"):
            spans.setdefault(net, []).append((x, "riser"))
            pins.append((net, x, y, "riser"))

    # TRACK ASSIGNMENT
    # Left-edge packing of one Metal3 track per net; a stub leaves each device terminal straight
    # into the channel, Metal2 from the NMOS row and Metal4 from the PMOS row, so stubs never meet.
    # A net of one comparator shares its track with its mirror image, so both see the same wiring.
    routed = {net: points for net, points in spans.items() if len(points) > 1 or net in PORTS}
    spread = {net: track_span([x for x, _ in points]) for net, points in routed.items()}
    mirror = {"xcomphi": "xcomplo"}
    groups = []
    for net in routed:
        prefix, _, rest = net.partition(".")
        if prefix in mirror.values():
            continue
        twin = f"{mirror[prefix]}.{rest}" if prefix in mirror else None
        groups.append([net, twin] if twin in routed else [net])
    groups.sort(key=lambda group: min(spread[net][0] for net in group))
    # The stage inputs keep both neighbouring tracks empty along their span. Their coupling to the
    # switch controls kicked the two inputs unequally while S3 and S4 opened.
    tracks, quiet, track_of = [], [], {}
    for group in groups:
        wanted = [spread[net] for net in group]
        hushed = any(net in QUIET for net in group)
        index = 0
        while True:
            if index == len(tracks):
                tracks.append([])
                quiet.append([])
            beside = [other for other in (index - 1, index + 1) if 0 <= other < len(tracks)]
            if clear(wanted, tracks[index]) and all(clear(wanted, tracks[other] if hushed else quiet[other]) for other in beside):
                break
            index += 1
        tracks[index] += wanted
        if hushed:
            quiet[index] += wanted
        track_of.update({net: index for net in group})
    channel_bottom = lower_top + 0.8
    channel_top = channel_bottom + MAIN_TRACK * len(tracks) + 0.2
    upper_bottom = channel_top + 0.7
    track_y = {net: channel_bottom + 0.2 + MAIN_TRACK * index for net, index in track_of.items()}
    upper_rail = upper_bottom + upper_height + 0.7

    # DEVICES
    for device, origin, mirrored in devices:
        params, strips, fingers = mos_geometry(drawing, device)
        height = device.w / device.ng
        upper = device.kind == "pmos"
        y0 = upper_bottom if upper else lower_top - height
        trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(2 * axis - origin if mirrored else origin, y0))
        drawing.pcell(device.kind, params, trans)
        edge = upper_bottom if upper else lower_top
        inward = 1 if upper else -1  # from the channel-side edge into the active
        gate_y = edge - inward * 0.33
        gate_x = place_x(origin, strips[-1] + PITCH, mirrored)
        first = place_x(origin, fingers[0].left, mirrored)
        drawing.box(POLY, first, edge - inward * 0.18, gate_x + (0.15 if not mirrored else -0.15), edge - inward * 0.48)
        drawing.square(CONT, gate_x, gate_y, 0.08)
        drawing.square(M1, gate_x, gate_y, 0.15, 0.17)
        if upper:
            drawing.stack(gate_x, gate_y)
        else:
            drawing.square(V1, gate_x, gate_y, 0.095)
        pins.append((device.g, gate_x, gate_y, "upper" if upper else "lower"))
        for index, strip in enumerate(strips):
            net = device.s if index % 2 == 0 else device.d
            x = place_x(origin, strip, mirrored)
            if net == rail_of[device.kind]:
                far = edge + inward * height
                drawing.box(M1, x - 0.08, far, x + 0.08, upper_rail if upper else lower_rail)
                continue
            y = edge + inward * 0.145
            drawing.box(M1, x - 0.105, edge + inward * 0.29, x + 0.105, edge - inward * 0.16)
            if upper:
                drawing.stack(x, y)
            else:
                drawing.square(V1, x, y, 0.095)
            pins.append((net, x, y, "upper" if upper else "lower"))

    # STUBS AND TRACKS
    for net, x, y, side in pins:
        if net not in track_y:
            continue
        ty = track_y[net]
        if side == "lower":
            drawing.box(M2, x - 0.1, y - 0.145, x + 0.1, ty + 0.145)
            drawing.square(V2, x, ty, 0.095)
        elif side == "riser":
            drawing.box(M4, x - 0.1, y - 0.145, x + 0.1, ty + 0.145)
            drawing.square(V3, x, ty, 0.095)
        else:
            drawing.box(M4, x - 0.1, y + 0.145, x + 0.1, ty - 0.145)
            drawing.square(V3, x, ty, 0.095)
    for net, ty in track_y.items():
        low, high = track_span([x for pin_net, x, _, _ in pins if pin_net == net])
        drawing.box(M3, low, ty - 0.1, high, ty + 0.1)
        if net in PORTS:
            drawing.label(M3, net, (low + high) / 2, ty)

    # RAILS AND WELLS
    xs = [x for _, x, _, _ in pins] + [x for _, x, _ in rails]
    west, east = min(xs) - 1.5, max(xs) + 1.5
    drawing.box(M1, west, lower_rail - 1.0, east, lower_rail)
    drawing.box(M1, west, upper_rail, east, upper_rail + 1.0)
    drawing.label(M1, "vss", west + 0.5, lower_rail - 0.5)
    drawing.label(M1, "vdd", west + 0.5, upper_rail + 0.5)
    for x in ties:
        drawing.box(M5, x - 1.0, array_box[3] - 2.0, x + 1.0, lower_rail - 0.2)
        for via, metal in ((V4, M4), (V3, M3), (V2, M2), (V1, None)):
            for dx in (-0.4, 0.4):
                drawing.square(via, x + dx, lower_rail - 0.5, 0.095)
            if metal:
                drawing.square(metal, x, lower_rail - 0.5, 0.7, 0.3)
    for net, x, y in rails:
        rail_y = lower_rail - 0.5 if net == "vss" else upper_rail + 0.5
        drawing.box(M4, x - 0.1, y - 0.145, x + 0.1, rail_y + 0.145)
        drawing.stack(x, rail_y)

    steps = int((axis - west) / TAP_STEP)
    taps = {west + 0.2, east - 1.2} | {axis - 0.5 + side * step * TAP_STEP for side in (-1, 1) for step in range(steps + 1)}
    previous = None
    for x in sorted(taps):
        if previous is not None and x - previous < 3.0:  # two nBuLay squares closer than NBL.b
            continue
        previous = x
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(x, upper_rail)))
        drawing.pcell("ptap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(x, lower_rail - 1.0)))
    drawing.box(NWELL, west - 0.5, upper_bottom - 0.31, east + 0.5, upper_rail + 1.5)

    drawing.layout.write(OUTPUT)
    return drawing, len(tracks)


def picture():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUTPUT, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(PICTURE, 1200, 800)


if __name__ == "__main__":
    built, track_count = build()
    picture()
    box = built.top.dbbox()
    print(f"{track_count} tracks, {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
