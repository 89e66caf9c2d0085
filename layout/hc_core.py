import math
from collections import defaultdict
from pathlib import Path

import pya

OUTPUT = Path(__file__).resolve().parent.parent / "build/gds/hc_core.gds"
LIBRARY = "SG13_dev"

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
PIN_LAYER = {METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2)}
LABEL_LAYER = {METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

METALS = (METAL1, METAL2, METAL3)
VIAS = (VIA1, VIA2)

# SIZES (um)
VIA = 0.19
VIA_PITCH = 0.41  # vias in a row of a stack
VIA_PAD = 0.39  # smallest square pad that meets the 0.144 um2 area rule of Metal2 and Metal3
FILL_PITCH, FILL_MARGIN = 0.48, 0.1  # 0.29 um apart, the spacing inside arrays over 3 x 3
TRACK = 0.3
TRACK_PITCH = 0.6
PAD = 2.0  # Metal3 pin pad


# HBT ARRAY
# Placement, top row first: d dummy, 1 Q1, 2 Q2, t Qt, k Qk, b Qbal
HBT_PLAN = [
    "dddddddddddddddddd",
    "d2222222222222222d",
    "d2122212222122212d",
    "d2222222222222222d",
    "d2122212222122212d",
    "d222222bbbb222222d",
    "d2122212222122212d",
    "d22k222t22k222t22d",
    "d2t2bb2k22k2bb2t2d",
    "d22t222k22t222k22d",
    "d2122212222122212d",
    "d222222bbbb222222d",
    "d2122212222122212d",
    "d2222222222222222d",
    "d2122212222122212d",
    "d2222222222222222d",
    "dddddddddddddddddd",
]

HBT_NETS = {  # collector, base
    "1": ("na", "na"),
    "2": ("ne", "ne"),
    "t": ("pt", "na"),
    "k": ("kn", "na"),
    "b": ("vdd", "nb"),
}

# Neighbouring PCells overlap by their ring width, so each pair shares one substrate ring.
PITCH_X, PITCH_Y = 5.8, 6.21
NPN_LEFT, NPN_BOTTOM, NPN_TOP = 3.35, 3.33, 3.78  # PCell origin to its left, bottom and top edges

HBT_TRACK_ORDER = ["vdd", "pt", "kn", "ne", "na", "nb"]
HBT_TRACK_W, HBT_TRACK_PITCH, CHANNEL_MID = 0.4, 0.8, 3.1
# The channel above a row carries that row's collectors and the next row's bases. Collector stubs
# run left of the unit centre and base stubs right of it, so the two never meet in a channel.
STUB_W = 0.4
COLLECTOR_STUB_X, BASE_STUB_X = -0.7, 0.7

# Metal3 lanes, in half pitches from the array centre. nb sits left of the Qbal block and vdd right of it,
# so neither one's vertical crosses the other's track.
LANES = {"nb": -4, "pt": -2, "na": -1, "ne": 1, "kn": 2, "vdd": 4}
VSS_LANE_INSET = 1.5
LANE_W = 0.6
LANE_PAD_W = 2.4

CONT_SIZE, CONT_PITCH = 0.16, 0.5


# RESISTOR ARRAY
RESISTOR_ROWS = 3
STRINGS = {"r1a": ("na", "vss"), "r0": ("nb", "ne"), "r1b": ("nb", "vss"), "r3": ("vref", "vss")}
COUNTS = {"r0": 27, "r1a": 43, "r1b": 129, "r3": 37}
RESISTOR_PITCH = 2.0
ROW_SHIFT = 1.0  # odd rows sit half a pitch over, so that the stubs of two rows never share a column
RESISTOR_LENGTH = 20.0
RESISTOR_HEAD = 0.28  # head contact centre beyond the body
CHANNEL_GAP = 1.16  # outermost track centre to the body, past the PCell's 0.61 um of head
LINK_PITCH = 0.7


# KNEE
# Drain strips of each row, left to right. Every strip lies between two vdd strips and so drains two 1 um x 4 um
# fingers: n is the diode (kn) and a digit the output of that bit. The one finger of bit 0 has a diffusion of its
# own between two dummies, at the centre of its row. Bit 1 takes the centre of the middle row, so bit 0 sits one
# row off the array's centre.
MIRROR_ROWS = [
    "nnnnnnn3nnnnnnnnnnnn3nnnnnnn",
    "nnnnnnn2nnnnnnn1nnnnnnn2nnnnnnn",
    "nnnnnnn3nnnnnn0nnnnnn3nnnnnnn",
]
MIRROR_TIES = (0,)  # rows with an ntap row above them
DRAINS = {"n": "kn", "1": "kc1", "2": "kc2", "3": "kc3"}
FINGER_L = 4.0
FINGER_PITCH = FINGER_L + 0.38
SEGMENT_GAP = 1.0  # strip to strip across a diffusion break
MIRROR_TRACK_ORDER = ["vdd", "kc3", "kc2", "kc1", "kc0"]
SOURCE_X = 5.0
HOLD_X = 35.0
SWITCH_X = {3: 80.0, 2: 84.0, 1: 88.0, 0: 92.0}

# KNEE SIGN
# The adder and the inverter's PMOS sit in the dump row, the subtractor, the inverter's NMOS and the mirror hold in
# the switch row. The inverter's two gates face each other and share one Metal1 link. The NMOS mirror takes a row
# of its own below them: diode and output drains in the order diode, output, output, diode, with a dummy finger at
# each end.
ADD_X, SUB_X, INVERTER_X, HOLD_MIRROR_X, SIGN_MIRROR_X = 104.0, 110.0, 114.0, 118.0, 104.0
SIGN_MIRROR_ROW = ["vss", "knd", "vss", "vref", "vss", "vref", "vss", "knd", "vss"]
SIGN_TRACK_ORDER = ["vss", "vref"]
SIGN_MIRROR_DROP = 6.0  # switch row to mirror row

# Metal3 columns (x)
KNEE_COLUMNS = {"vdd": 60.0, "kn": 65.0, "vgp": SOURCE_X + 12.34, "khold": HOLD_X + 0.84, "ks": 96.7, "vss": 99.7,
                "comp_sign": ADD_X + 0.84, "vref": ADD_X + 4.0, "knd": SUB_X + 1.53, "sign_b": HOLD_MIRROR_X + 0.84}
KNEE_COLUMNS |= {f"kc{bit}": x + 0.15 for bit, x in SWITCH_X.items()}
KNEE_COLUMNS |= {f"comp_code{bit}": x + 0.84 for bit, x in SWITCH_X.items()}


# CORE
SIGNAL, SUPPLY = 0.6, 2.0  # Metal5 track widths
SUPPLIES = ("vdd", "vss")
SIGNAL_STUB = 1.0  # a supply stub is its pad less 0.4 um
TRACK_SPACE = 0.8
MARGIN = 1.0  # part edge to the nearest track
PART_GAP = 4.0  # the HBT array's pSD ring reaches its cell edge
PORT_LENGTH = 1.0

# Tracks from the arrays outward. nb lies lowest, five tracks from vdd.
TOP_TRACKS = ["nb", "na", "pt", "ne", "vref", "vss", "vdd"]
BOTTOM_TRACKS = ["ne", "vss"]
LEFT_PORTS = ["vdd", "na", "nb", "pt"]
TOP_PORTS = ["vgp", "khold", "comp_sign", "comp_code3", "comp_code2", "comp_code1", "comp_code0", "vref"]


# DRAWING
def box(cell, layer, *edges):
    """edges: left, bottom, right and top, or one DBox."""
    # pya.DBox(dbox) would go through the integer Box and round to whole microns, so a DBox is inserted as it is.
    shape = edges[0] if len(edges) == 1 else pya.DBox(*edges)
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def square(x, y, size):
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(layout, name, **params):
    return layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})


def place(cell, child, *where):
    """where: x and y, or a DTrans."""
    trans = where[0] if len(where) == 1 else pya.DTrans(*where)
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def via_stack(cell, x, y, low, high, columns=1):
    width = columns * VIA_PITCH - 0.22
    half = max(width + 0.1, VIA_PAD) / 2
    for level in range(low, high + 1):
        box(cell, METALS[level - 1], x - half, y - VIA_PAD / 2, x + half, y + VIA_PAD / 2)
    for level in range(low, high):
        for column in range(columns):
            left = x - width / 2 + column * VIA_PITCH
            box(cell, VIAS[level - 1], left, y - VIA / 2, left + VIA, y + VIA / 2)


def via_fill(cell, layer, area):
    """As many vias as fit in area, FILL_MARGIN inside its edges."""
    columns = max(1, int((area.width() - 2 * FILL_MARGIN - VIA) / FILL_PITCH) + 1)
    rows = max(1, int((area.height() - 2 * FILL_MARGIN - VIA) / FILL_PITCH) + 1)
    left = area.center().x - ((columns - 1) * FILL_PITCH + VIA) / 2
    bottom = area.center().y - ((rows - 1) * FILL_PITCH + VIA) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * FILL_PITCH, bottom + row * FILL_PITCH
            box(cell, layer, x, y, x + VIA, y + VIA)


def port(cell, layer, net, area):
    box(cell, layer, area)
    box(cell, PIN_LAYER[layer], area)
    cell.shapes(cell.layout().layer(*LABEL_LAYER[layer])).insert(pya.DText(net, area.center().x, area.center().y))


def pin_pad(cell, net, x, bottom):
    pad = pya.DBox(x - PAD / 2, bottom, x + PAD / 2, bottom + PAD)
    port(cell, METAL3, net, pad)
    return pad.to_itype(cell.layout().dbu)


def to_origin(cell, pins):
    outline = cell.bbox()
    shift = pya.Trans(-outline.left, -outline.bottom)
    cell.transform(shift)
    return {net: [pad.transformed(shift) for pad in pads] for net, pads in pins.items()}


def gate_head(cell, left, right, edge, direction):
    """Poly beyond the channel's edge, contacted under a Metal1 bar. Returns the bar's centre."""
    centre = edge + 0.38 * direction
    box(cell, GATPOLY, left, edge, right, edge + 0.53 * direction)
    count = int((right - left + 0.06) / 0.36)
    start = (left + right) / 2 - (count * 0.36 - 0.2) / 2
    for index in range(count):
        box(cell, CONT, start + index * 0.36, centre - 0.08, start + index * 0.36 + 0.16, centre + 0.08)
    box(cell, METAL1, left, centre - 0.13, right, centre + 0.13)
    return centre


def strip(cell, x, bottom, top):
    """Metal1 over the 0.3 um diffusion at x, wide enough for Via1."""
    box(cell, METAL1, x + 0.02, bottom, x + 0.28, top)


# HBT ARRAY
def draw_npn_array(layout):
    cell = layout.create_cell("hc_npn_array")
    rows, columns = len(HBT_PLAN), len(HBT_PLAN[0])

    def unit_x(column):
        return NPN_LEFT + column * PITCH_X

    def unit_y(row):
        return NPN_BOTTOM + row * PITCH_Y

    width = 2 * NPN_LEFT + (columns - 1) * PITCH_X
    height = NPN_BOTTOM + NPN_TOP + (rows - 1) * PITCH_Y
    grid = [(column, row, HBT_PLAN[rows - 1 - row][column]) for row in range(rows) for column in range(columns)]

    # UNITS
    npn = device(layout, "npn13G2", Nx=1, le="0.9u", we="0.07u")
    for column, row, kind in grid:
        place(cell, npn, unit_x(column), unit_y(row))

    # UNIT WIRING
    # A PCell's own Metal1: collector (-0.925, 1.01; 0.925, 1.25), base (-0.975, -1.26; 0.975, -1.02).
    collector_top, base_bottom = 1.25, -1.26
    collector_bottom, base_top = 1.01, -1.02
    tracks = defaultdict(list)  # (channel row, net): [x, ...]
    for column, row, kind in grid:
        x, y = unit_x(column), unit_y(row)
        if kind == "d":  # collector, base and emitter shorted
            box(cell, METAL1, x - 0.35, y + base_bottom, x + 0.35, y + collector_top)
            continue
        collector, base = HBT_NETS[kind]
        tracks[row, collector].append(x + COLLECTOR_STUB_X)
        if collector == base:  # diode, closed on its right side
            for edges in [(0.5, 1.01, 1.5, 1.25), (1.2, -1.26, 1.5, 1.25), (0.5, -1.26, 1.5, -1.02)]:
                box(cell, METAL1, pya.DBox(*edges).moved(x, y))
        else:
            tracks[row - 1, base].append(x + BASE_STUB_X)

    def track_y(row, net):
        here = [name for name in HBT_TRACK_ORDER if (row, name) in tracks]
        return unit_y(row) + CHANNEL_MID + (here.index(net) - (len(here) - 1) / 2) * HBT_TRACK_PITCH

    for column, row, kind in grid:
        if kind == "d":
            continue
        x, y = unit_x(column), unit_y(row)
        collector, base = HBT_NETS[kind]
        ends = [(COLLECTOR_STUB_X, y + collector_bottom, track_y(row, collector))]
        if collector != base:
            ends.append((BASE_STUB_X, y + base_top, track_y(row - 1, base)))
        for stub_x, start, end in ends:
            low, high = min(start, end - STUB_W / 2), max(start, end + STUB_W / 2)
            box(cell, METAL1, x + stub_x - STUB_W / 2, low, x + stub_x + STUB_W / 2, high)
            box(cell, VIA1, square(x + stub_x, end, VIA))

    # TRACKS AND LANES
    centre = width / 2
    lane_x = {net: centre + step * PITCH_X / 2 for net, step in LANES.items()}
    lowest = {}
    for (row, net), stubs in tracks.items():
        y = track_y(row, net)
        ends = stubs + [lane_x[net]]
        box(cell, METAL2, min(ends) - 0.3, y - HBT_TRACK_W / 2, max(ends) + 0.3, y + HBT_TRACK_W / 2)
        box(cell, VIA2, square(lane_x[net], y, VIA))
        lowest[net] = min(lowest.get(net, y), y)

    pins = {}
    for net, x in lane_x.items():
        box(cell, METAL3, x - LANE_W / 2, lowest[net] - 0.3, x + LANE_W / 2, height)
        pins[net] = [pya.DBox(x - LANE_PAD_W / 2, height - PAD, x + LANE_PAD_W / 2, height)]

    # SUBSTRATE RING CONTACTS
    # The PCell leaves its pSD ring bare. Metal1 and Cont go on every vertical ring line and on the outer
    # top and bottom rings only, because the collector and base stubs cross the inner horizontal rings.
    ring_xs = [unit_x(column) - PITCH_X / 2 for column in range(columns + 1)]
    ring_bottom, ring_top = unit_y(0) - 2.88, unit_y(rows - 1) + 3.33
    for x in ring_xs:
        box(cell, METAL1, x - 0.2, ring_bottom - 0.2, x + 0.2, ring_top + 0.2)
        count = int((ring_top - ring_bottom) / CONT_PITCH)
        start = (ring_bottom + ring_top) / 2 - (count - 1) * CONT_PITCH / 2
        for n in range(count):
            box(cell, CONT, square(x, start + n * CONT_PITCH, CONT_SIZE))
    for y in (ring_bottom, ring_top):
        box(cell, METAL1, ring_xs[0] - 0.2, y - 0.2, ring_xs[-1] + 0.2, y + 0.2)
        for left, right in zip(ring_xs, ring_xs[1:]):
            count = int((right - left - 1.0) / CONT_PITCH)
            start = (left + right) / 2 - (count - 1) * CONT_PITCH / 2
            for n in range(count):
                box(cell, CONT, square(start + n * CONT_PITCH, y, CONT_SIZE))

    # EMITTER RAILS AND VSS
    # Each row's emitters share one Metal2 rail of the PCell's emitter pad height, so every unit
    # reaches vss through the same strap.
    vss_xs = [VSS_LANE_INSET, width - VSS_LANE_INSET]
    for row in range(rows):
        y = unit_y(row)
        box(cell, METAL2, ring_xs[0] - 0.2, y - 0.785, ring_xs[-1] + 0.2, y + 0.77)
        for x in ring_xs:
            box(cell, VIA1, square(x, y, VIA))
        for x in vss_xs:
            box(cell, VIA2, square(x, y, VIA))
    pins["vss"] = []
    for x in vss_xs:
        box(cell, METAL3, x - LANE_W / 2, 0, x + LANE_W / 2, height)
        pins["vss"] += [pya.DBox(x - LANE_PAD_W / 2, height - PAD, x + LANE_PAD_W / 2, height),
                        pya.DBox(x - LANE_PAD_W / 2, 0, x + LANE_PAD_W / 2, PAD)]

    # PADS
    for net, pads in pins.items():
        for pad in pads:
            port(cell, METAL3, net, pad)
    return cell, {net: [pad.to_itype(layout.dbu) for pad in pads] for net, pads in pins.items()}


# RESISTOR ARRAY
def split(count, rows):
    """Units of a string in each row: the odd number nearest an even share in every row but the last.

    A string enters each row at a top head, so it must leave every row but the last at a bottom one.
    """
    parts = []
    for row in range(rows - 1):
        share = (count - sum(parts)) / (rows - row)
        parts.append(max(1, 2 * round((share - 1) / 2) + 1))
    return parts + [count - sum(parts)]


def interleave(parts, row):
    """Each string spread evenly along the row and mirrored about its centre."""
    order = list(parts)
    left = sorted(((2 * index + 1) / (2 * count), order.index(name), name)
                  for name, count in parts.items() for index in range(count) if 2 * index + 1 < count)
    left = [name for _, _, name in left]
    middle = [name for name, count in parts.items() if count % 2]
    return left + (middle[::-1] if row % 2 else middle) + left[::-1]


def slot_x(row, slot):
    return slot * RESISTOR_PITCH + (row % 2) * ROW_SHIFT


def draw_resistor_array(layout):
    cell = layout.create_cell("hc_resistor_array")
    unit = device(layout, "rppd", w="1u", l="20u", b=0)
    parts = {name: split(COUNTS[name], RESISTOR_ROWS) for name in STRINGS}
    rows = [interleave({name: parts[name][row] for name in STRINGS}, row) for row in range(RESISTOR_ROWS)]
    slots = max(map(len, rows)) + 2
    rows = [["dummy"] * ((slots - len(row)) // 2) + row + ["dummy"] * ((slots - len(row) + 1) // 2) for row in rows]
    tie_x = (slot_x(0, 0) - 2.5, max(slot_x(row, slots - 1) for row in range(RESISTOR_ROWS)) + 2.5)
    lane_x = {net: tie_x[1] + 3.0 + index for index, net in enumerate(sorted({last for _, last in STRINGS.values()}))}

    # LINKS
    # A head is (row, side, x) with side +1 at the top. A link joins two heads on a Metal3 track in the channel
    # between them, and channel c lies above row c. Track keys: A and B join top and bottom heads within a row,
    # X goes from one row to the next, T is a terminal that reaches its pad, E is a string's end in a lane.
    links = [defaultdict(list) for _ in range(RESISTOR_ROWS + 1)]
    terminals = [defaultdict(list) for _ in range(RESISTOR_ROWS + 1)]
    stubs = []

    def channel(head):
        return head[0] + (head[1] < 0)

    for name, (first, last) in STRINGS.items():
        heads = []
        for row in range(RESISTOR_ROWS):
            xs = [slot_x(row, slot) + 0.5 for slot, each in enumerate(rows[row]) if each == name]
            for index, x in enumerate(xs[::-1] if row % 2 else xs):
                side = 1 - 2 * (index % 2)
                heads += [(row, side, x), (row, -side, x)]
        entry, exit = heads[0], heads[-1]
        terminals[0][first].append(entry[2])
        stubs.append((entry, 0, ("T", first)))
        for one, other in zip(heads[1:-1:2], heads[2:-1:2]):
            assert channel(one) == channel(other)
            key = ("X" if one[0] != other[0] else "B" if one[1] < 0 else "A", name)
            links[channel(one)][key].append([one[2], other[2]])
            stubs += [(one, channel(one), key), (other, channel(other), key)]
        if channel(exit) == RESISTOR_ROWS:
            terminals[RESISTOR_ROWS][last].append(exit[2])
            stubs.append((exit, RESISTOR_ROWS, ("T", last)))
        else:
            # An even count in the last row leaves the string at that row's top. A Metal2 lane beside the array
            # takes it down to the bottom channel.
            links[channel(exit)][("E", last)].append([exit[2], lane_x[last]])
            terminals[RESISTOR_ROWS][last].append(lane_x[last])
            stubs.append((exit, channel(exit), ("E", last)))
    terminals[RESISTOR_ROWS]["vss"] += [x + 0.5 for x in tie_x]

    # TRACKS
    tracks, row_y, y = [], [], 0.0
    for index in range(RESISTOR_ROWS + 1):
        keys = sorted(links[index], key=lambda key: ("BXEA".index(key[0]), key[1]))
        keys = [("T", net) for net in terminals[index] if index == 0] + keys
        keys += [("T", net) for net in terminals[index] if index == RESISTOR_ROWS]
        tracks.append({key: y - position * LINK_PITCH for position, key in enumerate(keys)})
        y -= (len(keys) - 1) * LINK_PITCH + CHANNEL_GAP
        if index < RESISTOR_ROWS:
            row_y.append(y - RESISTOR_LENGTH)
            y -= RESISTOR_LENGTH + CHANNEL_GAP

    # UNITS AND DUMMIES
    for row, names in enumerate(rows):
        for slot in range(slots):
            place(cell, unit, slot_x(row, slot), row_y[row])
        inner = [slot for slot, each in enumerate(names) if each != "dummy"]
        for head in (row_y[row] - 0.43, row_y[row] + RESISTOR_LENGTH + 0.13):
            box(cell, METAL1, tie_x[0], head, slot_x(row, inner[0] - 1) + 0.98, head + 0.3)
            box(cell, METAL1, slot_x(row, inner[-1] + 1) + 0.02, head, tie_x[1] + 1.0, head + 0.3)
    vss = tracks[RESISTOR_ROWS][("T", "vss")]
    height = round(row_y[0] + RESISTOR_LENGTH + 0.61 - vss + 0.6, 2)
    for x in tie_x:
        place(cell, device(layout, "ptap1", w="1u", l=f"{height:g}u"), x, vss - 0.6)
        via_stack(cell, x + 0.5, vss, 1, 3)

    # STUBS AND TRACKS
    for (row, side, x), index, key in stubs:
        head = row_y[row] + (RESISTOR_LENGTH + RESISTOR_HEAD if side > 0 else -RESISTOR_HEAD)
        via_stack(cell, x, head, 1, 2, columns=2)
        box(cell, METAL2, x - 0.35, head, x + 0.35, tracks[index][key])
        via_stack(cell, x, tracks[index][key], 2, 3, columns=2)
    for index in range(RESISTOR_ROWS + 1):
        for key, segments in links[index].items():
            y = tracks[index][key]
            for xs in segments:
                box(cell, METAL3, min(xs) - 0.35, y - TRACK / 2, max(xs) + 0.35, y + TRACK / 2)
    for net, x in lane_x.items():
        if ("E", net) in tracks[RESISTOR_ROWS - 1]:
            upper, lower = tracks[RESISTOR_ROWS - 1][("E", net)], tracks[RESISTOR_ROWS][("T", net)]
            via_stack(cell, x, upper, 2, 3)
            via_stack(cell, x, lower, 2, 3)
            box(cell, METAL2, x - TRACK / 2, lower, x + TRACK / 2, upper)

    # PINS
    # A pad's Metal2 drop runs midway between two unit columns, at least 4 um from the pad before it.
    outline, pins = cell.dbbox(), {}
    for index, edge in ((0, outline.top + 0.4), (RESISTOR_ROWS, outline.bottom - 0.4 - PAD)):
        row, last = min(index, RESISTOR_ROWS - 1), -math.inf
        for net, xs in sorted(terminals[index].items(), key=lambda item: sum(item[1]) / len(item[1])):
            wanted = max(sum(xs) / len(xs), last + 4.0)
            x = last = slot_x(row, math.ceil((wanted - slot_x(row, 0) - 1.5) / RESISTOR_PITCH)) + 1.5
            track, middle = tracks[index][("T", net)], edge + PAD / 2
            box(cell, METAL3, min(xs + [x]) - 0.35, track - TRACK / 2, max(xs + [x]) + 0.35, track + TRACK / 2)
            via_stack(cell, x, track, 2, 3)
            via_stack(cell, x, middle, 2, 3)
            box(cell, METAL2, x - TRACK / 2, track, x + TRACK / 2, middle)
            pins[net] = [pin_pad(cell, net, x, edge)]
    return cell, to_origin(cell, pins)


# KNEE
class Risers:
    """Metal3 columns, one a net, ending in pin pads at the cell's top or bottom edge."""

    def __init__(self, cell, columns):
        self.cell, self.x, self.reach = cell, columns, defaultdict(list)

    def tap(self, net, y, low=2):
        via_stack(self.cell, self.x[net], y, low, 3)
        self.reach[net].append(y)

    def strap(self, net, x, y):
        via_stack(self.cell, x, y, 1, 2)
        box(self.cell, METAL2, x, y - TRACK / 2, self.x[net], y + TRACK / 2)
        self.tap(net, y)

    def finish(self, top_pins, bottom_pins):
        outline, pins = self.cell.dbbox(), {}
        for net, ys in self.reach.items():
            x, low, high = self.x[net], min(ys) - VIA_PAD / 2, max(ys) + VIA_PAD / 2
            if net in top_pins:
                high = outline.top + 0.4 + PAD
                pins[net] = [pin_pad(self.cell, net, x, high - PAD)]
            if net in bottom_pins:
                low = outline.bottom - 0.4 - PAD
                pins[net] = [pin_pad(self.cell, net, x, low)]
            box(self.cell, METAL3, x - TRACK / 2, low, x + TRACK / 2, high)
        return pins


def row_segments(row):
    """Diffusion nets of each diffusion in a row, with a dummy finger at each end.

    A dummy is tied on all three terminals to the diffusion net beside it, so that LVS drops it. The dummy
    beside the bit 0 finger is therefore tied to kc0.
    """
    segments = []
    for index, part in enumerate(row.split("0")):
        if index:
            segments.append(["kc0", "vdd"])
        segments.append(["vdd"] + [net for mark in part for net in (DRAINS[mark], "vdd")])
    return [nets[:1] + nets + nets[-1:] for nets in segments]


def row_span(segments):
    fingers = sum(len(nets) - 1 for nets in segments)
    return fingers * FINGER_PITCH + (len(segments) - 1) * SEGMENT_GAP + 0.3


def row_tracks(segments, order=MIRROR_TRACK_ORDER):
    return [net for net in order if any(net in nets for nets in segments)]


def mirror_row(cell, risers, segments, left, y, kind="pmos", gate_net="kn", order=MIRROR_TRACK_ORDER):
    """Diode strips rise to the gate bar, the others drop to Metal2 tracks below the row."""
    track_y = {net: y - 0.75 - index * TRACK_PITCH for index, net in enumerate(row_tracks(segments, order))}
    centre, head = left + row_span(segments) / 2, y + 1.38
    reach, bars, bridge = defaultdict(list), [], []
    for nets in segments:
        fingers = len(nets) - 1
        place(cell, device(cell.layout(), kind, w=f"{fingers}u", l=f"{FINGER_L:g}u", ng=fingers), left, y)

        # GATES
        gates = [left + 0.34 + index * FINGER_PITCH for index in range(fingers)]
        for gate in gates:
            gate_head(cell, gate, gate + FINGER_L, y + 1.0, 1)
        box(cell, METAL1, gates[1], head - 0.13, gates[-2] + FINGER_L, head + 0.13)
        bars.append((gates[1], gates[-2] + FINGER_L))
        bridge.append(min((gate + FINGER_L / 2 for gate in gates[1:-1]), key=lambda x: abs(x - centre)))

        # END DUMMIES
        box(cell, METAL1, left + 0.02, head - 0.13, gates[0] + FINGER_L, head + 0.13)
        box(cell, METAL1, gates[-1], head - 0.13, left + fingers * FINGER_PITCH + 0.28, head + 0.13)

        # DIFFUSIONS
        for index, net in enumerate(nets):
            x = left + index * FINGER_PITCH
            if net == gate_net:
                strip(cell, x, y + 0.5, head + 0.13)
                continue
            strip(cell, x, track_y[net] - 0.145, head + 0.13 if index in (0, fingers) else y + 0.5)
            via_stack(cell, x + 0.15, track_y[net], 1, 2)
            reach[net].append(x + 0.15)
        left += fingers * FINGER_PITCH + SEGMENT_GAP

    # GATE BAR
    # A diffusion break also breaks the Metal1 bar, so Metal2 joins its pieces.
    if len(bridge) > 1:
        for x in bridge:
            via_stack(cell, x, head, 1, 2)
        box(cell, METAL2, bridge[0], head - TRACK / 2, bridge[-1], head + TRACK / 2)
    assert any(low + 0.2 < risers.x[gate_net] < high - 0.2 for low, high in bars)
    risers.tap(gate_net, head, low=1)

    # TRACKS
    # Two via pads closer than the Metal2 space would leave a notch above and below the track, so it is filled.
    for net, track in track_y.items():
        xs = sorted(reach[net] + [risers.x[net]])
        box(cell, METAL2, xs[0] - 0.15, track - TRACK / 2, xs[-1] + 0.15, track + TRACK / 2)
        for one, other in zip(xs, xs[1:]):
            if other - one < VIA_PAD + 0.21:
                box(cell, METAL2, one, track - VIA_PAD / 2, other, track + VIA_PAD / 2)
        risers.tap(net, track)


def well_tie(cell, risers, width, y):
    place(cell, device(cell.layout(), "ntap1", w=f"{width:g}u", l="1u"), 0.0, y)
    risers.tap("vdd", y + 0.5, low=1)


def draw_knee(layout):
    cell = layout.create_cell("hc_knee")
    risers = Risers(cell, dict(KNEE_COLUMNS))
    marks = "".join(MIRROR_ROWS)
    assert [marks.count(mark) for mark in "n3210"] == [80, 4, 2, 1, 1]
    rows = [row_segments(row) for row in MIRROR_ROWS]
    width = max(map(row_span, rows))
    pitch = 0.75 + (max(len(row_tracks(segments)) for segments in rows) - 1) * TRACK_PITCH + TRACK / 2 + 2.1

    # MIRROR
    # Every row has the same pitch and the ntap rows lie symmetrically, so that the rows mirror about the middle one.
    ties, y = [], pitch
    for index, segments in enumerate(rows):
        y -= pitch
        if index in MIRROR_TIES:
            y -= 2.0
            ties.append(y + 2.45)
            well_tie(cell, risers, width, ties[-1])
        mirror_row(cell, risers, segments, (width - row_span(segments)) / 2, y)
    y -= pitch
    well_tie(cell, risers, width, y)
    box(cell, NWELL, -0.5, y - 0.24, width + 0.5, ties[0] + 1.24)

    # SOURCE AND HOLD
    tie, y = y, y - 8.0
    place(cell, device(layout, "pmos", w="7u", l="24u", ng=1), SOURCE_X, y)
    risers.tap("vgp", gate_head(cell, SOURCE_X + 0.34, SOURCE_X + 24.34, y, -1), low=1)
    strip(cell, SOURCE_X, y, y + 7.0)
    strip(cell, SOURCE_X + 24.38, y, y + 7.0)
    risers.strap("vdd", SOURCE_X + 0.15, y + 1.5)
    risers.strap("kn", SOURCE_X + 24.53, y + 3.0)
    place(cell, device(layout, "pmos", w="1u", l="1u", ng=1), HOLD_X, y)
    risers.tap("khold", gate_head(cell, HOLD_X + 0.34, HOLD_X + 1.34, y, -1), low=1)
    strip(cell, HOLD_X, y, y + 4.645)
    risers.strap("vdd", HOLD_X + 0.15, y + 4.5)
    risers.strap("kn", HOLD_X + 1.53, y + 0.5)
    box(cell, NWELL, SOURCE_X - 0.5, y - 0.31, HOLD_X + 2.5, tie)

    # SWITCHES AND DUMPS
    # Each PMOS dump sits above its NMOS switch, on the same kc and comp_code columns.
    dump, y = tie - 2.5, tie - 5.5
    box(cell, NWELL, SWITCH_X[3] - 1.0, dump - 0.61, SWITCH_X[0] + 3.0, tie)
    for bit, x in SWITCH_X.items():
        for kind, row in (("pmos", dump), ("nmos", y)):
            place(cell, device(layout, kind, w="1u", l="1u", ng=1), x, row)
            risers.tap(f"kc{bit}", row + 0.5, low=1)
            risers.tap(f"comp_code{bit}", gate_head(cell, x + 0.34, x + 1.34, row, -1), low=1)
            strip(cell, x + 1.38, row, row + 1.745)
            via_stack(cell, x + 1.53, row + 1.6, 1, 2)
    for net, row in (("vss", dump), ("ks", y)):
        box(cell, METAL2, SWITCH_X[3] + 1.38, row + 1.45, risers.x[net] + 0.15, row + 1.75)
        risers.tap(net, row + 1.6)
    place(cell, device(layout, "ptap1", w="24u", l="1u"), SWITCH_X[3] - 2.0, y - 3.0)
    risers.tap("vss", y - 2.5, low=1)

    # SIGN SWITCHES
    # The PMOS adder passes ks to vref while comp_sign is low, the thick-oxide NMOS subtractor ks to knd while it
    # is high. Each reaches the ks column on Metal2 at its own row.
    box(cell, NWELL, SWITCH_X[0] + 3.0, dump - 0.61, INVERTER_X + 3.0, tie)
    place(cell, device(layout, "pmos", w="1u", l="1u", ng=1), ADD_X, dump)
    risers.strap("ks", ADD_X + 0.15, dump + 0.5)
    risers.tap("comp_sign", gate_head(cell, ADD_X + 0.34, ADD_X + 1.34, dump, -1), low=1)
    strip(cell, ADD_X + 1.38, dump, dump + 1.745)
    risers.strap("vref", ADD_X + 1.53, dump + 1.6)

    place(cell, device(layout, "nmosHV", w="1u", l="1u", ng=1), SUB_X, y)
    risers.strap("ks", SUB_X + 0.15, y + 0.5)
    risers.strap("comp_sign", SUB_X + 0.84, gate_head(cell, SUB_X + 0.34, SUB_X + 1.34, y, -1))
    strip(cell, SUB_X + 1.38, y, y + 1.745)
    risers.tap("knd", y + 1.6, low=1)

    # SIGN INVERTER
    # The NMOS has its gate head above it, so both its diffusions leave downward: vss to the tie, sign_b on Metal2.
    place(cell, device(layout, "pmos", w="1u", l="1u", ng=1), INVERTER_X, dump)
    strip(cell, INVERTER_X, dump, tie + 0.5)
    risers.strap("comp_sign", INVERTER_X + 0.84, gate_head(cell, INVERTER_X + 0.34, INVERTER_X + 1.34, dump, -1))
    strip(cell, INVERTER_X + 1.38, dump, dump + 1.745)
    risers.strap("sign_b", INVERTER_X + 1.53, dump + 1.6)
    place(cell, device(layout, "nmos", w="1u", l="1u", ng=1), INVERTER_X, y)
    gate_head(cell, INVERTER_X + 0.34, INVERTER_X + 1.34, y + 1.0, 1)
    box(cell, METAL1, INVERTER_X + 0.5, y + 1.3, INVERTER_X + 1.2, dump - 0.3)
    strip(cell, INVERTER_X, y - 2.5, y + 1.0)
    strip(cell, INVERTER_X + 1.38, y - 0.58, y + 1.0)
    risers.strap("sign_b", INVERTER_X + 1.53, y - 0.38)

    # MIRROR HOLD
    place(cell, device(layout, "nmosHV", w="1u", l="1u", ng=1), HOLD_MIRROR_X, y)
    risers.strap("knd", HOLD_MIRROR_X + 0.15, y + 0.5)
    risers.tap("sign_b", gate_head(cell, HOLD_MIRROR_X + 0.34, HOLD_MIRROR_X + 1.34, y + 1.0, 1), low=1)
    strip(cell, HOLD_MIRROR_X + 1.38, y - 2.5, y + 1.0)
    place(cell, device(layout, "ptap1", w=f"{HOLD_MIRROR_X + 3.0 - SWITCH_X[0] - 1.0:.2f}u", l="1u"),
          SWITCH_X[0] + 1.0, y - 3.0)

    # SIGN MIRROR
    mirror_y = y - SIGN_MIRROR_DROP
    segments = [SIGN_MIRROR_ROW[:1] + SIGN_MIRROR_ROW + SIGN_MIRROR_ROW[-1:]]
    mirror_row(cell, risers, segments, SIGN_MIRROR_X, mirror_y, kind="nmosHV", gate_net="knd", order=SIGN_TRACK_ORDER)
    tie_left = risers.x["vss"] - 1.5
    place(cell, device(layout, "ptap1", w=f"{SIGN_MIRROR_X + row_span(segments) - tie_left:.2f}u", l="1u"),
          tie_left, mirror_y - 3.0)
    risers.tap("vss", mirror_y - 2.5, low=1)

    pins = risers.finish(["vdd", "kn"], ["vgp", "khold", "vref", "vss", "comp_sign"]
                         + [f"comp_code{bit}" for bit in range(4)])
    return cell, to_origin(cell, pins)


# CORE
def placed(layout, pins, trans):
    return {net: [pad.to_dtype(layout.dbu).transformed(trans) for pad in pads] for net, pads in pins.items()}


def track_width(net):
    return SUPPLY if net in SUPPLIES else SIGNAL


def stub_span(net, pad):
    half = (pad.width() - 0.4) / 2 if net in SUPPLIES else SIGNAL_STUB / 2
    return pad.center().x - half, pad.center().x + half


def stack(order, edge, direction):
    """Track centres from edge outward, and the far side of the last track."""
    centres = {}
    for net in order:
        centres[net] = edge + direction * track_width(net) / 2
        edge += direction * (track_width(net) + TRACK_SPACE)
    return centres, edge - direction * TRACK_SPACE


def track_order(preferred, floor, ceiling):
    """preferred, reordered so that a floor stub never crosses the track of a ceiling stub at the same x."""
    below = {net: set() for net in preferred}
    for low, low_pad in floor:
        for high, high_pad in ceiling:
            (low_left, low_right), (high_left, high_right) = stub_span(low, low_pad), stub_span(high, high_pad)
            if low != high and low_left < high_right + 0.5 and high_left < low_right + 0.5:
                below[high].add(low)
    order = []
    while len(order) < len(preferred):
        ready = [net for net in preferred if net not in order and below[net] <= set(order)]
        if not ready:
            raise RuntimeError(f"hc_core: no track order for {preferred} (floor below ceiling: {below})")
        order.append(ready[0])
    return order


def stub(cell, net, pad, track_y):
    """Metal4 from a Metal3 pad to the net's Metal5 track."""
    left, right = stub_span(net, pad)
    track = pya.DBox(left, track_y - track_width(net) / 2, right, track_y + track_width(net) / 2)
    pad_part = pya.DBox(left, pad.bottom, right, pad.top)
    box(cell, METAL4, pad_part + track)
    via_fill(cell, VIA3, pad_part)
    via_fill(cell, VIA4, track)
    return left, right


def riser(cell, net, left, right, low_y, high_y):
    """Metal4 between two Metal5 tracks of one net."""
    half = track_width(net) / 2
    box(cell, METAL4, left, low_y - half, right, high_y + half)
    for y in (low_y, high_y):
        via_fill(cell, VIA4, pya.DBox(left, y - half, right, y + half))


def draw_core(layout):
    top = layout.create_cell("hc_core")
    hbt, hbt_pins = draw_npn_array(layout)
    resistors, resistor_pins = draw_resistor_array(layout)
    knee, knee_pins = draw_knee(layout)

    # ARRAYS
    # Tops in line, so the channel above them has a flat floor.
    hbt_box, resistor_box, knee_box = hbt.dbbox(), resistors.dbbox(), knee.dbbox()
    array_top = max(hbt_box.height(), resistor_box.height())
    hbt_place = pya.DTrans(0, array_top - hbt_box.height())
    resistor_place = pya.DTrans(hbt_box.width() + PART_GAP, array_top - resistor_box.height())
    pads = {}
    for part, pins, trans in ((hbt, hbt_pins, hbt_place), (resistors, resistor_pins, resistor_place)):
        place(top, part, trans)
        outline = part.dbbox().transformed(trans)
        for net, boxes in placed(layout, pins, trans).items():
            for pad in boxes:
                side = "top" if pad.center().y > outline.center().y else "bottom"
                pads.setdefault(side, []).append((net, pad))
    array_right = max(hbt_box.width(), resistor_place.disp.x + resistor_box.width())

    # KNEE
    # Turned so that its kn pad faces the arrays, and placed with that pad right above the array's.
    hbt_kn = next(pad for net, pad in pads["top"] if net == "kn")
    knee_kn = knee_pins["kn"][0].to_dtype(layout.dbu).center()
    turn = pya.DTrans.M0 if knee_kn.y > knee_box.center().y else pya.DTrans.R0
    knee_x = hbt_kn.center().x - knee_kn.x
    orientation = pya.DTrans(turn, knee_x, 0)
    knee_outline = knee_box.transformed(orientation)
    knee_pads = [(net, pad) for net, boxes in placed(layout, knee_pins, orientation).items() for pad in boxes]
    near = [(net, pad) for net, pad in knee_pads if pad.center().y < knee_outline.center().y]
    far = [(net, pad) for net, pad in knee_pads if pad.center().y > knee_outline.center().y]
    stray = {net for net, _ in near if net not in TOP_TRACKS + ["kn"]} | (set(TOP_PORTS) - {net for net, _ in far})
    assert not stray, f"hc_core: knee pads {sorted(stray)} are not on the side this floorplan expects"
    left_edge = min(knee_x, -PART_GAP - SUPPLY)

    # TOP CHANNEL
    # The knee's far vref and vss pads reach the channel on Metal4 across the knee, which has no Metal4.
    floor = [(net, pad) for net, pad in pads["top"] if net != "kn"]
    ceiling = [(net, pad) for net, pad in near if net != "kn"] + [(net, pad) for net, pad in far if net in TOP_TRACKS]
    tracks, channel_top = stack(track_order(TOP_TRACKS, floor, ceiling), array_top + MARGIN, 1)
    lift = channel_top + MARGIN - knee_outline.bottom
    place(top, knee, pya.DTrans(0, lift) * orientation)
    ceiling = [(net, pad.moved(0, lift)) for net, pad in ceiling]
    far = [(net, pad.moved(0, lift)) for net, pad in far]
    knee_kn = next(pad.moved(0, lift) for net, pad in near if net == "kn")

    spans = {net: [] for net in tracks}
    kn_left, kn_right = stub_span("kn", hbt_kn)
    for net, pad in floor + ceiling:
        left, right = stub(top, net, pad, tracks[net])
        assert right + 0.5 < kn_left or left - 0.5 > kn_right, f"hc_core: a {net} stub meets kn"
        spans[net] += [left, right]
    box(top, METAL4, kn_left, hbt_kn.bottom, kn_right, knee_kn.top)
    for pad in (hbt_kn, knee_kn):
        via_fill(top, VIA3, pya.DBox(kn_left, pad.bottom, kn_right, pad.top))

    # BOTTOM CHANNEL
    bottom_tracks, _ = stack(BOTTOM_TRACKS, -MARGIN, -1)
    bottom_spans = {net: [] for net in BOTTOM_TRACKS}
    for net, pad in pads["bottom"]:
        bottom_spans[net] += stub(top, net, pad, bottom_tracks[net])

    # RISERS
    # ne rises beside the resistor array rather than over it, and the vss spine forms the core's left edge.
    ne_x = array_right + MARGIN
    riser(top, "ne", ne_x, ne_x + SIGNAL, bottom_tracks["ne"], tracks["ne"])
    riser(top, "vss", left_edge, left_edge + SUPPLY, bottom_tracks["vss"], tracks["vss"])
    spans["ne"].append(ne_x + SIGNAL)
    bottom_spans["ne"].append(ne_x + SIGNAL)
    bottom_spans["vss"].append(left_edge)
    for net in LEFT_PORTS + ["vss"]:
        spans[net].append(left_edge)

    # TRACKS
    for centres, reach in ((tracks, spans), (bottom_tracks, bottom_spans)):
        for net, y in centres.items():
            half = track_width(net) / 2
            box(top, METAL5, min(reach[net]), y - half, max(reach[net]), y + half)

    # PORTS
    for net in LEFT_PORTS:
        y, half = tracks[net], track_width(net) / 2
        port(top, METAL5, net, pya.DBox(left_edge, y - half, left_edge + PORT_LENGTH, y + half))
    middle = (bottom_tracks["vss"] + tracks["vss"]) / 2
    port(top, METAL4, "vss", pya.DBox(left_edge, middle - SUPPLY / 2, left_edge + SUPPLY, middle + SUPPLY / 2))
    for net, pad in far:
        if net in TOP_PORTS:
            if net not in TOP_TRACKS:  # a routed pad already has its vias
                via_fill(top, VIA3, pad)
            port(top, METAL4, net, pad)

    to_origin(top, {})
    return top


# WRITE
def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = draw_core(layout)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(OUTPUT), options)
    print(f"hc_core {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    for layer, name in ((METAL4, "Metal4"), (METAL5, "Metal5")):
        for text in top.shapes(layout.layer(*LABEL_LAYER[layer])).each():
            print(f"  {text.text_string:11} {text.dtext.x:8.2f} {text.dtext.y:8.2f}  {name}")


main()
