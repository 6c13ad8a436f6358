import pya

OUT = globals().get("out", "build/layout/integ1.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("integ1")

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
         "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]
X0 = 125.0  # mirror axis


# SHAPES

def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(ly.layer(*LAYER[layer])).insert(box)


def wire(layer, points, width=0.3):
    """Manhattan wire through the points, square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def line(layer, x1, y1, x2, y2, width=0.3):
    wire(layer, [(x1, y1), (x2, y2)], width)


def drop(pin, x, layer, y=None):
    """Cuts from a device pin at x up to layer; with y, a wire on layer continues to that height."""
    via(x, pin.y, pin.layer, layer)
    if y is not None:
        line(layer, x, pin.y, x, y)
    return x


def label(layer, text, x, y):
    top.shapes(ly.layer(LAYER[layer][0], 25)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def via(x, y, low, high):
    """Cuts from metal low up to metal high at (x, y), with a landing pad on every metal."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        metal = METALS[level]
        size = 0.29
        if metal == "m5" and level < last:
            size = 0.62
        elif metal == "tm1":
            size = 1.64
        elif first < level < last and metal != "m1":
            size = 0.38  # isolated pad, minimum area
        rect(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for cut in CUTS[first:last]:
        size = 0.42 if cut == "tv1" else 0.19
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, flip_x=False, flip_y=False, turn=False, **params):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
            (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[flip_x, flip_y]
    trans = pya.DTrans(pya.DTrans.R90 if turn else code, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    region = pya.Region(cell.begin_shapes_rec(ly.layer(*LAYER[layer])))
    return sorted((box.to_dtype(ly.dbu).transformed(trans) for box in (p.bbox() for p in region.each_merged())),
                  key=lambda box: (box.left, box.bottom))


# DEVICES

class Pin:
    def __init__(self, layer, y, left, right):
        self.layer, self.y, self.left, self.right = layer, y, left, right


def width_of(l, ng):
    return ng * (l + 0.38) + 0.3


def place_x(side, distance, width):
    """Left edge of a device whose inner edge lies distance from the axis on side -1 or +1 (0: centred)."""
    if side == 0:
        return X0 - width / 2
    return X0 + distance if side > 0 else X0 - distance - width


def at(side, distance):
    return X0 + side * distance


def mos(kind, x, y, w, l, ng=1, gate="top", rail=None, rails=("a",), dummy=False, flip=False):
    """A transistor with its gates joined on a poly bar beside the active. Pin a is stripes
    0, 2, 4 ..., pin b stripes 1, 3 ..., each on a Metal2 strap; a device under 1 um has a
    pad on each stripe instead. With rail, the stripes of the pins in rails run in Metal1
    to height rail. A dummy has every stripe joined to its gate bar. A flipped device
    numbers its stripes from the right, as the mirror image of its twin."""
    cell, trans = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    active = shapes_of(cell, trans, "activ")[0]
    stripes = [box.center().x for box in shapes_of(cell, trans, "m1")]
    stripes = stripes[::-1] if flip else stripes
    gates = shapes_of(cell, trans, "poly")

    # GATE BAR
    left, right = gates[0].left, gates[-1].right
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    # The bar keeps 0.22 um off the active, so the pads on narrow stripes clear its cuts.
    if gate == "top":
        end = max(g.top for g in gates)
        low = max(end, active.top + 0.22)
        rect("poly", left, end, right, low + 0.36)
    else:
        end = min(g.bottom for g in gates)
        low = min(end, active.bottom - 0.22) - 0.36
        rect("poly", left, low, right, end)
    count = max(1, int((right - left - 0.14 + 0.18) // 0.34))
    start = (left + right) / 2 - (count - 1) * 0.34 / 2
    for n in range(count):
        cx = start + n * 0.34
        rect("cont", cx - 0.08, low + 0.1, cx + 0.08, low + 0.26)
    if dummy:
        left, right = min(left, stripes[0] - 0.08), max(right, stripes[-1] + 0.08)
    if right - left < 0.42:  # Metal1 minimum area
        middle = (left + right) / 2
        left, right = middle - 0.21, middle + 0.21
    rect("m1", left, low + 0.07, right, low + 0.29)
    pins = {"g": Pin("m1", low + 0.18, left, right), "box": active}
    if dummy:
        for xs in stripes:
            edge = active.top if gate == "top" else active.bottom
            rect("m1", xs - 0.08, edge, xs + 0.08, low + 0.18)
        return pins

    # SOURCE AND DRAIN
    narrow = active.height() < 1.0
    assert not narrow or ng == 1
    for name, first, fraction in (("a", 0, 0.25), ("b", 1, 0.75)):
        ys = snap(active.center().y if narrow else active.bottom + fraction * active.height())
        if rail is not None and name in rails:
            for xs in stripes[first::2]:
                rect("m1", xs - 0.08, min(ys, rail), xs + 0.08, max(ys, rail))
            continue
        pad = (0.15, 0.16) if narrow else (0.105, 0.145)  # short stripes need the Metal1 area
        for xs in stripes[first::2]:
            rect("m1", xs - pad[0], ys - pad[1], xs + pad[0], ys + pad[1])
            rect("v1", xs - 0.095, ys - 0.095, xs + 0.095, ys + 0.095)
        ends = (stripes[first] - 0.145, stripes[first] + 0.145) if narrow else (active.left, active.right)
        rect("m2", ends[0], ys - 0.13, ends[1], ys + 0.13)
        pins[name] = Pin("m2", ys, *ends)
    return pins


def res(x, y, w, l, b=0, flip_x=False, flip_y=False, turn=False):
    """An rppd; returns its two Metal1 heads, lowest (or leftmost, turned) first."""
    cell, trans = pcell("rppd", x, y, flip_x, flip_y, turn, w=f"{w}u", l=f"{l}u", b=b)
    return sorted(shapes_of(cell, trans, "m1"), key=lambda box: box.left if turn else box.bottom)


def cap(x, y, side):
    """A square cmim placed by the lower left corner of its MIM."""
    pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")


def tap(kind, x1, y1, x2, y2):
    """A ptap1 or ntap1 strip."""
    pcell(kind, x1, y1, w=f"{snap(x2 - x1)}u", l=f"{snap(y2 - y1)}u")


def bent(total, w, bends):
    """Leg length that gives a bent rppd the model length of a straight one of total."""
    return snap((total - bends * (2 / 1.85 * (w + 0.006) + 0.18)) / (bends + 1))


# RESISTOR ARRAY
# Two rows of 26 unit segments with a dummy at each end. Row 0 repeats A B C D from the
# left and row 1 is its mirror image (B A D C ...), so all four centroids fall on the
# centre of the array. A and B are the input resistors of INP and INN, C and D the bars of
# the outer element on the SUMP and SUMN sides. Row 1 is flipped, so both rows turn their
# inner heads to the middle channel.

UNIT_W, UNIT_L = 2.0, 10.84
PITCH = 3.0
ROW_Y = (6.0, 24.2)
BOTTOM_TRACK = 4.77
MIDDLE_TRACK = 18.07
TOP_TRACK = 36.27
SUM_TRACK = 39.07


def column_x(col):
    return X0 - 14 * PITCH + (col + 1) * PITCH + 0.5


def stub_x(row, col):
    """Row 0 reaches its heads on the outer part of a column, row 1 on the inner part."""
    use_left = (row == 0) == (col <= 12)
    return column_x(col) + (0.55 if use_left else 1.45)


heads = {}
for row in (0, 1):
    for col in range(-1, 27):
        if row == 0:
            low, high = res(column_x(col), ROW_Y[0], UNIT_W, UNIT_L)
            heads[row, col] = {"bottom": low, "top": high}
        else:
            low, high = res(column_x(col), ROW_Y[1] + UNIT_L, UNIT_W, UNIT_L, flip_y=True)
            heads[row, col] = {"bottom": high, "top": low}


def mirrored(chain):
    return [(row, 25 - col) for row, col in chain]


# (row, column) of each segment from the free end to the summing node
CHAIN_A = [(0, 0), (0, 4), (0, 8), (0, 12), (0, 16), (0, 20), (0, 24),
           (1, 25), (1, 21), (1, 17), (1, 13), (1, 9), (1, 5), (1, 1)]
CHAIN_C = [(1, 3), (0, 2), (0, 6), (0, 10), (0, 14), (0, 18), (0, 22),
           (1, 23), (1, 19), (1, 15), (1, 11), (1, 7)]
CHAINS = {"A": CHAIN_A, "B": mirrored(CHAIN_A), "C": CHAIN_C, "D": mirrored(CHAIN_C)}
TRACKS = {("bottom", name): BOTTOM_TRACK - 0.7 * n for n, name in enumerate("ABCD")}
TRACKS |= {("top", name): TOP_TRACK + 0.7 * n for n, name in enumerate("ABCD")}
TRACKS |= {("middle", name + str(half)): MIDDLE_TRACK + 0.7 * (4 * half + n)
           for half in (0, 1) for n, name in enumerate("ABCD")}


def head_point(unit, side):
    box = heads[unit][side]
    return stub_x(*unit), box.center().y


def stub(unit, side, y):
    """Metal2 from a head to height y, with the cut onto the head."""
    x, yh = head_point(unit, side)
    via(x, yh, "m1", "m2")
    wire("m2", [(x, yh), (x, y)])
    return x


def channel(unit, side):
    return {(0, "bottom"): "bottom", (1, "bottom"): "top"}.get((unit[0], side), "middle")


used = {}
for name, chain in CHAINS.items():
    for n, (one, other) in enumerate(zip(chain, chain[1:]), 1):
        side = "top" if n % 2 else "bottom"
        where = channel(one, side)
        key = name + str(int(one[0] == other[0] == 1)) if where == "middle" else name
        y = TRACKS[where, key]
        xa, xb = stub(one, side, y), stub(other, side, y)
        for span in used.setdefault((where, key), []):
            assert max(xa, xb) < span[0] - 0.5 or min(xa, xb) > span[1] + 0.5, (name, one, other)
        used[where, key].append((min(xa, xb), max(xa, xb)))
        via(xa, y, "m2", "m3")
        via(xb, y, "m2", "m3")
        wire("m3", [(xa, y), (xb, y)])

# CHAIN ENDS
array_ends = {}
for name, chain in CHAINS.items():
    array_ends[name] = (head_point(chain[0], "bottom"), head_point(chain[-1], "bottom"))

# input resistors end at the bottom edge, summing nodes and DAC nodes at the top edge
for name, net in (("A", "INP"), ("B", "INN")):
    x, y = array_ends[name][0]
    stub(CHAINS[name][0], "bottom", 1.2)
    label("m2", net, x, 1.2)
for name in "ABCD":
    unit = CHAINS[name][-1]
    x = stub(unit, "bottom", SUM_TRACK)
    via(x, SUM_TRACK, "m2", "m3")
sump_left = min(array_ends["A"][1][0], array_ends["C"][1][0])
sump_right = max(array_ends["A"][1][0], array_ends["C"][1][0])
wire("m3", [(sump_left, SUM_TRACK), (sump_right, SUM_TRACK)])
wire("m3", [(2 * X0 - sump_left, SUM_TRACK), (2 * X0 - sump_right, SUM_TRACK)])
for name in "CD":
    stub(CHAINS[name][0], "bottom", SUM_TRACK + 1.5)

# DUMMIES, BOTH ENDS ON VSSA
for col in (-1, 26):
    x = stub_x(0, col)
    for row in (0, 1):
        for side in ("bottom", "top"):
            via(x, heads[row, col][side].center().y, "m1", "m2")
    wire("m2", [(x, heads[0, col]["bottom"].center().y), (x, heads[1, col]["bottom"].center().y)])


# OTA1
# Row 1 holds the sinks with sources on the substrate rail, row 2 the input pair (two
# rows of units in a cross-coupled common-centroid pattern, A = xm1, B = xm2) with the
# cascodes and the CMFB pair, row 3 the PMOS with sources on the well rail. Every device
# of the right half is the mirror image of its twin on the left.

RAIL1 = 108.8  # shared with the flip-flop tier below
ROW1, PAIR_A, PAIR_B, ROW3 = RAIL1 + 1.75, RAIL1 + 11.75, RAIL1 + 21.75, RAIL1 + 36.75
RAIL3 = ROW3 + 7.5

ota = {}
for side, twin in ((-1, 0), (1, 1)):
    pick = lambda pair: pair[twin]
    ota["xm13", side] = mos("nmos", place_x(side, 41, width_of(1, 30)), ROW1, 60, 1, 30, rail=RAIL1, flip=side > 0)
    ota["xm9", side] = mos("nmos", place_x(side, 24, width_of(3, 4)), ROW1, 16, 3, 4, rail=RAIL1, flip=side > 0)
    ota["xmb4", side] = mos("nmos", place_x(side, 16.5, width_of(3, 1)), ROW1, 2, 3, 1, rail=RAIL1, flip=side > 0)
    ota[pick(("xmb0", "xmb1")), side] = mos("nmos", place_x(side, 12, width_of(1, 1)), ROW1, 2, 1, 1, rail=RAIL1, flip=side > 0)
    ota["xmc0", side] = mos("nmos", place_x(side, 7.5, width_of(1, 1)), ROW1, 2, 1, 1, rail=RAIL1, flip=side > 0)
    ota["xmt", side] = mos("nmos", place_x(side, 2.5, width_of(0.5, 4)), ROW1, 4, 0.5, 4, rail=RAIL1, flip=side > 0)
    ota["xm7", side] = mos("nmos", place_x(side, 36, width_of(0.3, 4)), PAIR_A, 16, 0.3, 4, flip=side > 0)
    ota["xmc1", side] = mos("nmos", place_x(side, 26, width_of(1, 2)), PAIR_A, 8, 1, 2, flip=side > 0)
    ota["xm11", side] = mos("pmos", place_x(side, 44, width_of(0.4, 10)), ROW3, 60, 0.4, 10, gate="bottom", rail=RAIL3, flip=side > 0)
    ota["xm5", side] = mos("pmos", place_x(side, 36, width_of(0.3, 4)), ROW3, 16, 0.3, 4, gate="bottom", flip=side > 0)
    ota["xm3", side] = mos("pmos", place_x(side, 14, width_of(2, 8)), ROW3, 48, 2, 8, gate="bottom", rail=RAIL3, flip=side > 0)
    ota[pick(("xmb2", "xmb3")), side] = mos("pmos", place_x(side, 8, width_of(2, 1)), ROW3, 6, 2, 1, gate="bottom", rail=RAIL3, flip=side > 0)
    ota["xmc3", side] = mos("pmos", place_x(side, 3.5, width_of(0.5, 2)), ROW3, 8, 0.5, 2, gate="bottom", rail=RAIL3, flip=side > 0)
    ota["xmc5", side] = mos("pmos", place_x(side, 0.6, width_of(0.5, 1)), ROW3, 4, 0.5, 1, gate="bottom", rail=RAIL3, flip=side > 0)
ota["xmc6", 0] = mos("nmos", place_x(0, 0, width_of(0.5, 1)), ROW1, 1, 0.5, 1, rail=RAIL1)

# INPUT PAIR
PAIR_UNIT = width_of(3, 2)
PAIR_PATTERN = ("DABABD", "DBABAD")
pair = {}
for row, (y, gate) in enumerate(((PAIR_A, "top"), (PAIR_B, "bottom"))):
    for k, kind in enumerate(PAIR_PATTERN[row]):
        x = X0 - 3 * PAIR_UNIT - 2.5 + k * (PAIR_UNIT + 1)
        pair[row, k] = mos("nmos", x, y, 12, 3, 2, gate=gate, dummy=kind == "D")

# TAPS
tap("ptap1", 30, RAIL1 - 0.25, 220, RAIL1 + 0.25)
tap("ptap1", 96, PAIR_B + 7.5, 154, PAIR_B + 8.0)
tap("ntap1", 70, RAIL3 - 0.5, 180, RAIL3 + 0.5)
rect("nwell", 69, ROW3 - 1.0, 181, RAIL3 + 1.5)


# PAIR WIRING
SUMP_Y, SUMN_Y = PAIR_A + 7.4, PAIR_A + 8.6
FA_X = X0 - 14.09
for row, pattern in enumerate(PAIR_PATTERN):
    units = [pair[row, k] for k in range(6)]
    strap_y = units[1]["a"].y
    rect("m2", units[1]["box"].left, strap_y - 0.13, units[4]["box"].right, strap_y + 0.13)
    high, low = units[1]["b"].y + 0.7, units[1]["b"].y - 0.7
    line("m4", FA_X, high, 2 * X0 - FA_X, high)
    line("m4", FA_X, low, 2 * X0 - FA_X, low)
    for k in range(1, 5):
        unit, centre = units[k], units[k]["box"].center().x
        outward = -1 if centre < X0 else 1
        y = high if pattern[k] == "A" else low
        x = centre + outward
        line("m2", x, unit["b"].y, x, y)
        via(x, y, "m2", "m4")
        x = centre + (outward if row == 0 else -outward) * 2.5
        y = SUMP_Y if pattern[k] == "A" else SUMN_Y
        via(x, unit["g"].y, "m1", "m2")
        line("m2", x, unit["g"].y, x, y)
        via(x, y, "m2", "m4")
    for k in (0, 5):
        edge = units[k]["box"].left + 0.15 if k == 0 else units[k]["box"].right - 0.15
        line("m1", edge, units[k]["g"].y, edge, PAIR_B + 7.75 if row else units[k]["g"].y)
    if row == 0:
        for k in (0, 5):
            edge = units[k]["box"].left + 0.15 if k == 0 else units[k]["box"].right - 0.15
            line("m1", edge, units[k]["g"].y, edge, pair[1, k]["g"].y)
line("m4", FA_X - 0.5, SUMP_Y, 2 * X0 - FA_X, SUMP_Y)
line("m4", FA_X, SUMN_Y, 2 * X0 - FA_X + 0.5, SUMN_Y)

# OTA WIRING
# Nets that cross rows climb on Metal5, horizontal runs use Metal4 between the rows,
# and short drops to them use Metal3.
TRUNK = {"NBIAS": ROW1 + 5.2, "IBIAS": ROW1 + 6.0, "CTAIL": ROW1 + 6.8, "VBN": ROW1 + 9.2,
         "CD": ROW3 - 5.0, "VBP": ROW3 - 3.0, "PBIAS": ROW3 - 1.5}
RES_Y = RAIL3 + 3.5
MILLER_R = RES_Y + 2.5
C1_Y, MILLER_Y, CMFB_Y = 190.0, 166.0, RES_Y + 4.0
SUM_X = 11.0  # distance of the summing-node risers from the axis
MILLER_SIDE, MILLER_INNER = 24.15, 61.4  # side, and distance of the inner edge from the axis
FEED_SIDE, FEED_INNER = 12.0, 13.5
C1_SIDE = 51.7  # 4.02 pF, inner edges 4.5 um from the axis

for s in (-1, 1):
    left = s < 0
    m = lambda name: ota[name, s]
    x_of = lambda distance: at(s, distance)

    # TAIL
    x = x_of(4)
    drop(m("xmt")["b"], x, "m3", pair[1, 1]["a"].y)
    via(x, pair[0, 1]["a"].y, "m2", "m3")
    via(x, pair[1, 1]["a"].y, "m2", "m3")

    # FOLDING NODE
    x = x_of(X0 - FA_X)
    for row in (0, 1):
        via(x, pair[row, 1]["b"].y + (0.7 if left else -0.7), "m4", "m5")
    drop(m("xm3")["b"], x, "m5", pair[0, 1]["b"].y + (0.7 if left else -0.7))
    drop(m("xm5")["a"], x_of(36.5), "m4")
    line("m4", x_of(36.5), m("xm5")["a"].y, x, m("xm5")["a"].y)
    via(x, m("xm5")["a"].y, "m4", "m5")

    # CASCODE SOURCE AND HIGH-IMPEDANCE NODE
    drop(m("xm9")["b"], x_of(37), "m3", m("xm7")["a"].y)
    via(x_of(37), m("xm7")["a"].y, "m2", "m3")
    x = x_of(37.5)
    drop(m("xm7")["b"], x, "m5", MILLER_Y + 10.0)
    line("m5", x, MILLER_Y + 10.0, x_of(62.0), MILLER_Y + 10.0)
    via(x, m("xm5")["b"].y, "m2", "m5")
    drop(m("xm11")["g"], x_of(45), "m3", ROW3 - 2.0)
    via(x_of(45), ROW3 - 2.0, "m3", "m4")
    line("m4", x_of(45), ROW3 - 2.0, x, ROW3 - 2.0)
    via(x, ROW3 - 2.0, "m4", "m5")

    # OUTPUT
    x = x_of(50)
    drop(m("xm13")["b"], x, "m5", MILLER_R - 0.28)
    via(x, m("xm11")["b"].y, "m2", "m5")
    label("m5", "OUTP" if left else "OUTN", x, RAIL3)

    # BIAS TRUNKS
    for name, distance, net in (("xm13", 65, "IBIAS"), ("xm9", 31, "NBIAS"), ("xmc0", 8.6, "IBIAS"),
                                ("xm7", 38.5, "VBN"), ("xm5", 38.2, "VBP"), ("xm3", 20, "PBIAS")):
        drop(m(name)["g"], x_of(distance), "m3", TRUNK[net])
        via(x_of(distance), TRUNK[net], "m3", "m4")
    x = x_of(18.4)
    drop(m("xmb4")["b"], x, "m3", TRUNK["NBIAS"])
    via(x, m("xmb4")["g"].y, "m1", "m3")
    via(x, TRUNK["NBIAS"], "m3", "m4")

    # CMFB
    x = x_of(7.7)
    drop(m("xmc0")["b"], x, "m3", TRUNK["CTAIL"])
    via(x, TRUNK["CTAIL"], "m3", "m4")
    x = x_of(28.6)
    drop(m("xmc1")["a"], x, "m3", TRUNK["CTAIL"])
    via(x, TRUNK["CTAIL"], "m3", "m4")
    x = x_of(27)
    drop(m("xmc1")["b"], x, "m3", TRUNK["CD"])
    via(x, TRUNK["CD"], "m3", "m4")
    x = x_of(4.5)
    drop(m("xmc3")["g"], x, "m3", m("xmc3")["b"].y)
    via(x, m("xmc3")["b"].y, "m2", "m3")
    line("m3", x, m("xmc3")["g"].y, x, TRUNK["CD"])
    via(x, TRUNK["CD"], "m3", "m4")
    line("m4", x_of(27), TRUNK["CD"], x, TRUNK["CD"])

# shared trunks
for net in ("NBIAS", "IBIAS", "CTAIL", "VBN", "VBP", "PBIAS"):
    span = {"NBIAS": 31, "IBIAS": 65, "CTAIL": 28.6, "VBN": 65.18, "VBP": 65.18, "PBIAS": 20}[net]
    line("m4", at(-1, span), TRUNK[net], at(1, span), TRUNK[net])
label("m4", "IBIAS", at(-1, 64), TRUNK["IBIAS"])

# diode-connected bias devices
x = at(-1, 12.8)
drop(ota["xmb0", -1]["b"], x, "m3", TRUNK["IBIAS"])
via(x, ota["xmb0", -1]["g"].y, "m1", "m3")
via(x, TRUNK["IBIAS"], "m3", "m4")
x = at(1, 12.8)
drop(ota["xmb1", 1]["g"], x, "m3", TRUNK["IBIAS"])
via(x, TRUNK["IBIAS"], "m3", "m4")
drop(ota["xmb1", 1]["b"], at(1, 13.4), "m5", TRUNK["VBP"])
via(at(1, 13.4), TRUNK["VBP"], "m4", "m5")
x = at(-1, 8.7)
drop(ota["xmb2", -1]["b"], x, "m3", TRUNK["PBIAS"])
via(x, ota["xmb2", -1]["g"].y, "m1", "m3")
via(x, TRUNK["PBIAS"], "m3", "m4")
drop(ota["xmb3", 1]["g"], at(1, 9.0), "m3", TRUNK["PBIAS"])
via(at(1, 9.0), TRUNK["PBIAS"], "m3", "m4")
x = at(1, 10.3)
drop(ota["xmb3", 1]["b"], x, "m3", RAIL3 + 1.0)
via(x, RAIL3 + 1.0, "m3", "m4")
line("m4", x, RAIL3 + 1.0, at(1, 65.18), RAIL3 + 1.0)

# CMFB output and tail control
rect("m1", ota["xmt", -1]["g"].left, ota["xmt", -1]["g"].y - 0.11, ota["xmt", 1]["g"].right, ota["xmt", -1]["g"].y + 0.11)
rect("m2", ota["xmc5", -1]["b"].left, ota["xmc5", -1]["b"].y - 0.13, ota["xmc5", 1]["b"].right, ota["xmc5", -1]["b"].y + 0.13)
rect("m1", ota["xmc5", -1]["g"].left, ota["xmc5", -1]["g"].y - 0.11, ota["xmc3", 1]["g"].right, ota["xmc5", -1]["g"].y + 0.11)
drop(ota["xmc6", 0]["b"], X0, "m3", ota["xmc5", -1]["b"].y)
via(X0, ota["xmc6", 0]["g"].y, "m1", "m3")
via(X0, ota["xmc5", -1]["b"].y, "m2", "m3")

# BIAS RESISTORS
outer_p, inner_p = res(X0 - 6.9, RES_Y, 1, 58, turn=True)
inner_n, outer_n = res(X0 + 64.9, RES_Y, 1, 58, turn=True)
for head, trunk in ((inner_p, TRUNK["PBIAS"]), (outer_p, TRUNK["VBP"]), (inner_n, TRUNK["NBIAS"]), (outer_n, TRUNK["VBN"])):
    x, y = head.center().x, head.center().y
    via(x, y, "m1", "m5")
    line("m5", x, y, x, trunk)
    via(x, trunk, "m4", "m5")
via(outer_n.center().x, RAIL3 + 1.0, "m4", "m5")


# CAPACITORS
# C1 top plates carry the summing nodes, bottom plates the FBN and FBP ports. The CMFB
# sense resistors run up the gap between them. The CMFB feedforward capacitors sit under
# C1, just outside the summing-node risers, and a Metal4 bar through the lower heads of
# the sense resistors joins their bottom plates (CMS).
SENSE_Y = CMFB_Y + 11.0
FEED_X = FEED_INNER + 0.1  # CMS bar ends on the bottom plates
for s in (-1, 1):
    left = s < 0
    cap(X0 - 4.5 - C1_SIDE if left else X0 + 4.5, C1_Y, C1_SIDE)
    cap(place_x(s, MILLER_INNER, MILLER_SIDE), MILLER_Y, MILLER_SIDE)
    cap(place_x(s, FEED_INNER, FEED_SIDE), CMFB_Y, FEED_SIDE)

    # SUMMING NODE RISERS
    x = at(s, SUM_X)
    end = at(s, X0 - sump_right)
    line("m3", end, SUM_TRACK, x, SUM_TRACK)
    via(x, SUM_TRACK, "m3", "m5")
    via(x, SUMP_Y if left else SUMN_Y, "m4", "m5")
    line("m5", x, SUM_TRACK, x, 187.9)
    via(x, 187.9, "m5", "tm1")
    line("tm1", x, 187.9, x, 191.0, 1.64)

    # SENSE RESISTORS
    low, high = res(at(s, 3.4), SENSE_Y, 0.5, bent(190, 0.5, 2), b=2, flip_x=not left)
    cms_y = low.center().y
    via(low.center().x, cms_y, "m1", "m4")
    via(at(s, FEED_X), cms_y, "m4", "m5")
    via(high.center().x, high.center().y, "m1", "m5")
    line("m5", high.center().x, high.center().y, at(s, 4.1), high.center().y)

    # FEEDFORWARD CAPACITOR TOP PLATES TO C1 BOTTOM PLATES
    x = at(s, FEED_INNER + FEED_SIDE / 2)
    line("tm1", x, SENSE_Y, x, 186.5, 1.64)
    via(x, 186.5, "m5", "tm1")
    line("m5", x, 186.5, x, C1_Y - 0.4)
    label("m5", "FBN" if left else "FBP", x, 188.0)

    # MILLER RESISTOR
    low, high = res(at(s, 54.5) - (0 if left else 1), MILLER_R, 1, 4)
    via(low.center().x, low.center().y, "m1", "m5")
    line("m5", low.center().x, low.center().y, at(s, 50), low.center().y)
    via(high.center().x, high.center().y, "m1", "tm1")
    wire("tm1", [(high.center().x, high.center().y), (high.center().x, MILLER_Y + 1.5), (at(s, 63.0), MILLER_Y + 1.5)], 1.64)
line("m4", at(-1, FEED_X), cms_y, at(1, FEED_X), cms_y)

# CMS from the CMFB pair gate
x = at(-1, 28.5)
y = CMFB_Y + 0.5
drop(ota["xmc1", -1]["g"], x, "m5", y)
via(x, y, "m4", "m5")
line("m4", x, y, at(-1, FEED_INNER + FEED_SIDE - 0.5), y)
via(at(-1, FEED_INNER + FEED_SIDE - 0.5), y, "m4", "m5")

# RESONATOR
# Eight bent bars a side, alternately flipped so that every link is a short Metal1 bridge.
# Their leg length gives each bar the model length of the straight 333.8 um bar.
RES_LEG = bent(333.8, 0.5, 2)
RESONATOR_Y = 44.5
for s in (-1, 1):
    left = s < 0
    bars = []
    for k in range(8):
        x = 3.0 + 2.75 * k
        flip = k % 2 == 1
        if flip:
            y = RESONATOR_Y + (bars[0][1].center().y - RESONATOR_Y) - 0.28
        else:
            y = RESONATOR_Y
        bars.append(res(x if left else 2 * X0 - x, y, 0.5, RES_LEG, b=2, flip_x=not left, flip_y=flip))
    for k in range(7):
        side = 1 if k % 2 == 0 else 0
        a, b = bars[k][side].center(), bars[k + 1][side].center()
        line("m1", a.x, a.y, b.x, b.y)
    start, end = bars[0][0].center(), bars[7][0].center()
    label("m1", "RESN" if left else "RESP", start.x, start.y)
    via(end.x, end.y, "m1", "m4")
    wire("m4", [(end.x, end.y), (end.x, 42.0), (at(s, SUM_X), 42.0)])
    via(at(s, SUM_X), 42.0, "m4", "m5")


# OUTER DAC
# Two tiers of CMOS columns, each an NMOS and a PMOS device at one x. The lower tier holds
# the switches and gate drivers, the upper one the three flip-flops, P on the left, N as
# its mirror image on the right and Z on the axis, with the clock buffer and the Z inverters
# on the axis of the lower tier. Every net of a tier runs on a Metal4 track in the channel
# between its rows, reached by Metal3 drops; the NMOS drops sit 0.51 um off the PMOS ones,
# so two drops never share an x. Nets that join the tiers climb on Metal5.
# Net names are the left half's, and SWAP gives the right half's.
RAIL_N, RAIL_P = 48.25, 81.5
TIERS = {  # NMOS row, PMOS row, each with its gate side and rail, and the first track
    "drive": {"nmos": (50.0, "top", RAIL_N), "pmos": (71.0, "bottom", RAIL_P), "channel": 56.3},
    "flop": {"nmos": (103.3, "bottom", RAIL1), "pmos": (83.5, "top", RAIL_P), "channel": 89.3},
}
SWAP = {"P": "N", "N": "P", "pb": "nb", "nb": "pb", "pq": "nq", "nq": "pq", "pqb": "nqb", "pt": "nt",
        "zpt": "znt", "pta": "nta", "zpa": "zna", "xp": "xn"}
SUPPLY = {"pmos": "VDDA", "nmos": "VSSA"}

# (PMOS, NMOS) columns, each device as name, w, l, ng, drain, gate, source. Single fingers
# over 9 um (xmpq, xmpqb, xmpo2a/b, xmpo4a/b, xmdzp) are drawn as two equal fingers.
FLOP = [
    (("xmpm1", 0.5, 0.13, 1, "D", "CLKB", "a"), ("xmnm1", 0.5, 0.13, 1, "D", "CLKI", "a")),
    (("xmpm6", 0.5, 0.13, 1, "c", "CLKI", "a"), ("xmnm6", 0.5, 0.13, 1, "c", "CLKB", "a")),
    (("xmpm2", 2, 0.13, 1, "b", "a", "VDDA"), ("xmnm2", 2, 0.13, 1, "b", "a", "bm")),
    (("xmpm3", 2, 0.13, 1, "b", "RSTN", "VDDA"), ("xmnm3", 2, 0.13, 1, "bm", "RSTN", "VSSA")),
    (("xmpm4", 2, 0.13, 1, "c", "b", "VDDA"), ("xmnm4", 2, 0.13, 1, "c", "b", "cm")),
    (("xmpm5", 2, 0.13, 1, "c", "VDDA", "VDDA"), ("xmnm5", 2, 0.13, 1, "cm", "VDDA", "VSSA")),
    (("xmps1", 2, 0.13, 1, "c", "CLKI", "s"), ("xmns1", 1, 0.13, 1, "c", "CLKB", "s")),
    (("xmps2", 2, 0.13, 1, "b", "CLKI", "sb"), ("xmns2", 1, 0.13, 1, "b", "CLKB", "sb")),
    (("xmpk1", 0.15, 0.5, 1, "sb", "s", "VDDA"), ("xmnk1", 0.15, 0.5, 1, "sb", "s", "km")),
    (("xmpk2", 0.15, 0.5, 1, "sb", "RSTN", "VDDA"), ("xmnk2", 0.15, 0.5, 1, "km", "RSTN", "VSSA")),
    (("xmpk3", 0.15, 0.5, 1, "s", "sb", "VDDA"), ("xmnk3", 0.15, 0.5, 1, "s", "sb", "VSSA")),
    (("xmpa1", 2, 0.13, 1, "align", "sb", "VDDA"), ("xmna1", 1, 0.13, 1, "align", "sb", "VSSA")),
    (("xmpa2", 2, 0.13, 1, "alignb", "s", "VDDA"), ("xmna2", 1, 0.13, 1, "alignb", "s", "VSSA")),
    (("xmpx1", 2, 0.13, 1, "alignb", "align", "VDDA"), ("xmnx1", 1, 0.13, 1, "alignb", "align", "VSSA")),
    (("xmpx2", 2, 0.13, 1, "align", "alignb", "VDDA"), ("xmnx2", 1, 0.13, 1, "align", "alignb", "VSSA")),
    (("xmpq", 9, 0.13, 2, "Q", "alignb", "VDDA"), ("xmnq", 4, 0.13, 1, "Q", "alignb", "VSSA")),
    (("xmpqb", 9, 0.13, 2, "QB", "align", "VDDA"), ("xmnqb", 4, 0.13, 1, "QB", "align", "VSSA")),
]
DRIVE_CENTRE = [
    (("xmpc1", 4, 0.13, 1, "clkb", "CLK", "VDDA"), ("xmnc1", 2, 0.13, 1, "clkb", "CLK", "VSSA")),
    (("xmpc2", 4, 0.13, 1, "clki", "clkb", "VDDA"), ("xmnc2", 2, 0.13, 1, "clki", "clkb", "VSSA")),
    (("xmpzi", 1, 0.13, 1, "zd", "Z", "VDDA"), ("xmnzi", 0.5, 0.13, 1, "zd", "Z", "VSSA")),
    (("xmpi2", 9, 0.13, 1, "zb", "zqb", "VDDA"), ("xmni2", 4, 0.13, 1, "zb", "zqb", "VSSA")),
    (("xmdzp", 16, 0.13, 2, "VDDA", "zqb", "VDDA"), ("xmdzn", 2, 0.13, 1, "VSSA", "zqb", "VSSA")),
]
DRIVE_SIDE = [  # left half, from the axis outward
    (("xmpi1", 5, 0.13, 1, "pb", "pq", "VDDA"), ("xmni1", 2.5, 0.13, 1, "pb", "pq", "VSSA")),
    (("xmpo1a", 8, 0.13, 1, "pta", "zqb", "VDDA"), ("xmno1a", 2, 0.13, 1, "pt", "zqb", "VSSA")),
    (("xmpo1b", 8, 0.13, 1, "pt", "nq", "pta"), ("xmno1b", 2, 0.13, 1, "pt", "nq", "VSSA")),
    (("xmpo2a", 12, 0.13, 2, "zpa", "pq", "VDDA"), ("xmno2a", 2, 0.13, 1, "zpt", "pq", "VSSA")),
    (("xmpo2b", 12, 0.13, 2, "zpt", "nq", "zpa"), ("xmno2b", 2, 0.13, 1, "zpt", "nq", "VSSA")),
    (("xmsp2", 16, 0.13, 2, "VREFP", "nb", "xp"), ("xmsp1", 7, 0.3, 2, "VREFN", "pt", "xp")),
    (("xmsp4", 18, 0.13, 2, "VCM", "zb", "xp"), ("xmsp3", 10, 0.3, 2, "VCM", "zpt", "xp")),
]
XP_D = X0 - array_ends["C"][0][0]  # the bar's switch end leaves the array here

dac_pins = {"drive": [], "flop": []}  # (net, x, y, layer)


def column_width(column):
    return max(width_of(l, ng) for name, w, l, ng, *nets in column)


def cmos_column(tier, centre, outward, column, rename=lambda net: net):
    """A PMOS and an NMOS device centred at x = centre. Pin b leaves toward the axis, pin a
    away from it, and the NMOS drops sit 0.51 um further out than the PMOS ones."""
    half = column_width(column) / 2
    for (name, w, l, ng, drain, gate, source), kind in zip(column, ("pmos", "nmos")):
        drain, gate, source = rename(drain), rename(gate), rename(source)
        y, side, rail = TIERS[tier][kind]
        supply = SUPPLY[kind]
        rails = tuple(pin for pin, net in (("a", source), ("b", drain)) if net == supply)
        width = width_of(l, ng)
        device = mos(kind, centre - width / 2, y, w, l, ng, gate=side, rail=rail if rails else None, rails=rails,
                     flip=outward > 0)
        shift = 0.51 if kind == "nmos" else 0.0
        for pin, net in (("b", drain), ("a", source)):
            if pin in rails:
                continue
            x = centre + outward * (half + 0.6 + shift) * (1 if pin == "a" else -1)
            box = device[pin]
            rect("m2", min(x, box.left), box.y - 0.13, max(x, box.right), box.y + 0.13)
            dac_pins[tier].append((net, x, box.y, "m2"))
        x = centre + outward * (shift - 0.255)
        bar = device["g"]
        rect("m1", min(x - 0.21, bar.left), bar.y - 0.11, max(x + 0.21, bar.right), bar.y + 0.11)
        dac_pins[tier].append((gate, x, bar.y, "m1"))


def place_columns(tier, columns, start, outward, rename, avoid=None):
    """Columns side by side from distance start off the axis, stepping over distance avoid."""
    distance = start
    for column in columns:
        width = column_width(column) + 2 * 1.11
        if avoid is not None and distance - 0.4 < avoid + 0.6 and distance + width + 0.4 > avoid - 0.6:
            distance = avoid + 1.0
        cmos_column(tier, X0 + outward * (distance + width / 2), outward, column, rename)
        distance += width + 0.51


def flop(renames):
    return lambda net: renames.get(net, net)


# LOWER TIER
centre_width = sum(column_width(column) + 2.22 for column in DRIVE_CENTRE) + 0.51 * (len(DRIVE_CENTRE) - 1)
place_columns("drive", DRIVE_CENTRE, -centre_width / 2, 1, lambda net: net)
for side in (-1, 1):
    place_columns("drive", DRIVE_SIDE, centre_width / 2 + 1.0, side,
                  (lambda net: net) if side < 0 else (lambda net: SWAP.get(net, net)), avoid=XP_D)
for side, net in ((-1, "xp"), (1, "xn")):
    dac_pins["drive"].append((net, at(side, XP_D), SUM_TRACK + 1.5, "m2"))

# UPPER TIER
flop_width = sum(column_width(column) + 2.22 for column in FLOP) + 0.51 * (len(FLOP) - 1)
common = {"CLKI": "clki", "CLKB": "clkb"}
FLOP_NETS = ("a", "b", "bm", "c", "cm", "s", "sb", "km", "align", "alignb")
place_columns("flop", FLOP, -flop_width / 2, 1, flop(common | {"D": "zd", "Q": "zq", "QB": "zqb"} |
                                                     {net: "zflop_" + net for net in FLOP_NETS}))
for side, prefix, data in ((-1, "p", "P"), (1, "n", "N")):
    renames = common | {"D": data, "Q": prefix + "q", "QB": prefix + "qb"}
    renames |= {net: prefix + "flop_" + net for net in FLOP_NETS}
    place_columns("flop", FLOP, flop_width / 2 + 1.5, side, flop(renames))


# TRACKS
# Each net takes the lowest track that is free over its span. Ports run on to the left
# edge of their tier, supply ties to the supply risers, and nets of both tiers to a
# Metal5 riser of their own.
SUPPLY_X = {"VDDA": (at(-1, 53), at(1, 53)), "VSSA": (at(-1, 61), at(1, 61))}
PORTS = {"drive": ("Z", "CLK", "VREFP", "VREFN", "VCM"), "flop": ("P", "N", "RSTN")}
edge = X0 - flop_width * 1.5 - 6.0
spans = {tier: {} for tier in TIERS}
for tier, pins in dac_pins.items():
    for net, x, y, layer in pins:
        low, high = spans[tier].get(net, (x, x))
        spans[tier][net] = (min(low, x), max(high, x))
    for net in PORTS[tier]:
        spans[tier][net] = (edge, spans[tier][net][1])
    for net in ("VDDA", "VSSA"):
        if net in spans[tier]:
            low, high = spans[tier][net]
            spans[tier][net] = (min(low, SUPPLY_X[net][0]), max(high, SUPPLY_X[net][1]))
spans["drive"]["VCM"] = (spans["drive"]["VCM"][0], max(spans["drive"]["VCM"][1], at(1, 28.5)))
risers = {}
fixed = [at(s, d) for s in (-1, 1) for d in (SUM_X, 53, 61)] + [at(1, 28.5)]
for net in sorted(set(spans["drive"]) & set(spans["flop"]) - {"VDDA", "VSSA"}):
    xs = [x for tier in TIERS for name, x, y, layer in dac_pins[tier] if name == net]
    x = snap(sum(xs) / len(xs))
    while any(abs(x - other) < 0.8 for other in fixed):
        x += 0.2
    fixed.append(x)
    risers[net] = x
    for tier in TIERS:
        low, high = spans[tier][net]
        spans[tier][net] = (min(low, x), max(high, x))

track = {}
for tier, pins in dac_pins.items():
    taken = []
    for net, (low, high) in sorted(spans[tier].items(), key=lambda item: (item[1][0], item[0])):
        n = 0
        while any(n == other and low < right + 0.8 and high > left - 0.8 for other, left, right in taken):
            n += 1
        taken.append((n, low, high))
        track[tier, net] = TIERS[tier]["channel"] + 0.8 * n
        line("m4", low, track[tier, net], high, track[tier, net])
    for net, x, y, layer in pins:
        via(x, y, layer, "m3")
        line("m3", x, y, x, track[tier, net])
        via(x, track[tier, net], "m3", "m4")
    for net in PORTS[tier]:
        label("m4", net, edge, track[tier, net])
    for net in ("VDDA", "VSSA"):
        if (tier, net) in track:
            for x in SUPPLY_X[net]:
                via(x, track[tier, net], "m4", "m5")
for net, x in risers.items():
    via(x, track["drive", net], "m4", "m5")
    via(x, track["flop", net], "m4", "m5")
    line("m5", x, track["drive", net], x, track["flop", net])

# VCM to the CMFB pair
x = at(1, 28.5)
drop(ota["xmc1", 1]["g"], x, "m5", track["drive", "VCM"])
via(x, track["drive", "VCM"], "m4", "m5")


# SUPPLY RAILS AND TAPS
tap("ptap1", edge, RAIL_N - 0.25, 2 * X0 - edge, RAIL_N + 0.25)
tap("ntap1", edge, RAIL_P - 0.5, 2 * X0 - edge, RAIL_P + 0.5)
rect("nwell", edge - 1.0, TIERS["drive"]["pmos"][0] - 1.0, 2 * X0 - edge + 1.0, TIERS["flop"]["pmos"][0] + 5.5)
for s in (-1, 1):
    x = at(s, 53)
    via(x, RAIL_P, "m1", "m5")
    via(x, RAIL3, "m1", "m5")
    line("m5", x, RAIL_P, x, RAIL3)
    x = at(s, 61)
    via(x, RAIL_N, "m1", "m5")
    via(x, RAIL1, "m1", "m5")
    line("m5", x, RAIL_N, x, RAIL1)
    col = -1 if s < 0 else 26
    x = stub_x(0, col)
    line("m2", x, heads[1, col]["bottom"].center().y, x, RAIL_N)
    via(x, RAIL_N, "m1", "m2")
label("m1", "VSSA", 45.0, RAIL1)
label("m1", "VDDA", 75.0, RAIL3)

ly.write(OUT)
