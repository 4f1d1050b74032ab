import math
import os
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(root, "python"), os.path.join(root, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# device sizes (um), as in circuits/notch_dac.sp
SINK_W = 32.0
SINK_L = 1.0
SINK_FINGERS = 2
SWITCH_W = 2.0
SWITCH_L = 0.13
LOGIC_NMOS_W = 0.5
LOGIC_PMOS_W = 1.0
LOGIC_L = 0.13
OFF_W = 1.0

# unit counts
BITS = 6
FIXED_UNITS = 32
# four positions near the centroid are left to dummies, because the sink diode sits in the reference
SPARE_UNITS = 4
COLUMNS = 9
ROWS = 11

# routing
TRACK_W = 0.24
TRACK_PITCH = 0.46
BIT_TRUNK_W = 0.4
BIT_TRUNK_PITCH = 0.8
POWER_TRUNK_W = 2.0
IREF_TRUNK_W = 1.0
TAIL_TRUNK_W = 1.0
TAIL_TRACK_H = 0.3
TRUNK_GAP = 0.6

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("notch_dac")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y, vertical=True):
    # metal1 needs 0.05 on the ends and 0.01 on the sides of a via1
    square(VIA1, x, y, 0.19)
    if vertical:
        box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        box(METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via2(x, y):
    square(VIA2, x, y, 0.19)


def via3(x, y):
    square(VIA3, x, y, 0.19)


def stack_to_metal4(x, y):
    via1(x, y)
    square(METAL2, x, y, 0.4)
    via2(x, y)
    square(METAL3, x, y, 0.4)
    via3(x, y)


def poly_contact(x, y):
    square(CONT, x, y, 0.16)
    square(GATPOLY, x, y, 0.3)


def label(pin, text, name, x, y, half=0.1):
    box(pin, x - half, y - half, x + half, y + half)
    top.shapes(layout.layer(*text)).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def device(name, **params):
    strings = {key: f"{value}u" if key in ("w", "l") else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", strings)
    if cell is None:
        raise SystemExit(f"the kit has no PCell {name}")
    return cell


def shapes_of(cell, layer):
    found = [shape.dbbox() for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_box() or shape.is_polygon()]
    return sorted(found, key=lambda shape: (shape.left, shape.bottom))


def columns(cell):
    """Left edges of the source/drain metal1 columns of a MOS PCell."""
    return sorted({shape.left for shape in shapes_of(cell, METAL1)})


def fingers(cell):
    return sorted({(shape.left, shape.right) for shape in shapes_of(cell, GATPOLY)})


def activ_width(cell):
    return max(shape.right for shape in shapes_of(cell, ACTIV))


# pcells
sink = device("nmos", w=SINK_W, l=SINK_L, ng=SINK_FINGERS)
switch = device("nmos", w=SWITCH_W, l=SWITCH_L, ng=1)
logic_nmos = device("nmos", w=LOGIC_NMOS_W, l=LOGIC_L, ng=1)
logic_pmos = device("pmos", w=LOGIC_PMOS_W, l=LOGIC_L, ng=1)
off_nmos = device("nmos", w=OFF_W, l=LOGIC_L, ng=1)
ptap = layout.create_cell("ptap1", "SG13_dev", {})
# the ntap's buried-layer marker needs 1 um (NBL.a), more than the PCell's default
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

SINK_COLUMNS = columns(sink)
SINK_FINGER_SPAN = fingers(sink)
SINK_ACTIV_W = activ_width(sink)
SINK_ACTIV_H = SINK_W / SINK_FINGERS
SWITCH_COLUMNS = columns(switch)
SWITCH_FINGER = fingers(switch)[0]
SWITCH_ACTIV_W = activ_width(switch)
LOGIC_COLUMNS = columns(logic_nmos)
LOGIC_FINGER = fingers(logic_nmos)[0]
COLUMN_W = 0.16

# tile rows, from the sink's lower edge
IREF_Y = -0.33
VSS_Y = SINK_ACTIV_H / 2
DRAIN_BAR = (SINK_ACTIV_H + 0.2, SINK_ACTIV_H + 0.5)
TAIL_Y = SINK_ACTIV_H + 1.15
SWITCH_Y = SINK_ACTIV_H + 2.7
VDD_Y = SWITCH_Y + SWITCH_W / 2
BAND_Y = SWITCH_Y + SWITCH_W + 0.9
BAND_TRACKS = 2 * BITS + 1
BAND_TOP = BAND_Y + (BAND_TRACKS - 1) * TRACK_PITCH + TRACK_W
TILE_W = snap(SINK_ACTIV_W + 0.4 + 0.78 + 0.48)
TILE_H = math.ceil((BAND_TOP + 0.21 + 0.52) * 10) / 10
DUMMY_ROW_Y = -(SINK_ACTIV_H + 1.0)


def band_track(net):
    """Index of a bit line or vdd in the band above the switches."""
    if net == "vdd":
        return 2 * BITS
    bit, polarity = int(net[1]), net[2]
    return 2 * bit + (0 if polarity == "t" else 1)


def band_y(net):
    return BAND_Y + band_track(net) * TRACK_PITCH + TRACK_W / 2


# common-centroid assignment
def assign_units():
    assert COLUMNS % 2 == 1 and ROWS % 2 == 1
    assert COLUMNS * ROWS == SPARE_UNITS + FIXED_UNITS + 2**BITS - 1
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    pairs = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            mirror = (COLUMNS - 1 - column, ROWS - 1 - row)
            if (column, row) < mirror:
                pairs.append(((column, row), mirror))
    pairs.sort(key=lambda pair: (round((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2, 6),
                                 math.atan2(pair[0][1] - centre[1], pair[0][0] - centre[0])))

    groups = {"spare": SPARE_UNITS // 2, "fixed": FIXED_UNITS // 2}
    for bit in range(1, BITS):
        groups[f"bit{bit}"] = 2 ** bit // 2
    placed = {name: 0 for name in groups}
    grid = {(int(centre[0]), int(centre[1])): ("bit0", 0)}
    for index, pair in enumerate(pairs):
        def deficit(name):
            return (index + 1) * groups[name] / len(pairs) - placed[name]
        choice = max((name for name in groups if placed[name] < groups[name]),
                     key=lambda name: (deficit(name), -groups[name]))
        for unit, position in enumerate(pair):
            grid[position] = (choice, 2 * placed[choice] + unit)
        placed[choice] += 1
    return grid


# unit tile
def sink_tile(x, y, kind, bit=None):
    place(sink, x, y)

    # gate bar below the fingers
    centres = [(left + right) / 2 for left, right in SINK_FINGER_SPAN]
    box(GATPOLY, x + min(SINK_FINGER_SPAN[0][0], centres[0] - 0.15), y - 0.48,
        x + max(SINK_FINGER_SPAN[-1][1], centres[-1] + 0.15), y - 0.18)
    for centre in centres:
        square(CONT, x + centre, y + IREF_Y, 0.16)
    box(METAL1, x + centres[0] - 0.13, y - 0.435, x + centres[-1] + 0.13, y - 0.225)

    sources = SINK_COLUMNS[0::2]
    drains = SINK_COLUMNS[1::2]
    for left in sources:
        via1(x + left + COLUMN_W / 2, y + VSS_Y)

    # ptap beside the sink, on the vss track
    place(ptap, x + SINK_ACTIV_W + 0.4, y + VSS_Y - 0.39)
    via1(x + SINK_ACTIV_W + 0.79, y + VSS_Y)

    # dummies have every terminal on vss, so LVS drops them and the schematic needs none
    # every column of a dummy is on vss, so the inner ones tie the gate bar down
    if kind == "dummy":
        for left in SINK_COLUMNS:
            if centres[0] < left < centres[-1]:
                box(METAL1, x + left, y - 0.3, x + left + COLUMN_W, y + 0.05)
        for left in drains:
            via1(x + left + COLUMN_W / 2, y + VSS_Y)
        return

    for centre in centres:
        via1(x + centre, y + IREF_Y, vertical=False)

    # drains joined above the fingers
    for left in drains:
        box(METAL1, x + left, y + SINK_ACTIV_H - 0.01, x + left + COLUMN_W, y + DRAIN_BAR[1])
    box(METAL1, x + drains[0], y + DRAIN_BAR[0], x + drains[-1] + COLUMN_W, y + DRAIN_BAR[1])

    centre_x = x + SINK_ACTIV_W / 2
    box(METAL1, centre_x - 0.08, y + DRAIN_BAR[0], centre_x + 0.08, y + SWITCH_Y)

    switches = [(centre_x - 0.46 - SWITCH_ACTIV_W, "tail", "vdd" if kind == "fixed" else f"d{bit}t")]
    if kind == "switched":
        switches.append((centre_x + 0.43, "vdd", f"d{bit}b"))
    bar_left, bar_right = centre_x - 0.08, centre_x + 0.08
    for left, drain, gate in switches:
        place(switch, left, y + SWITCH_Y)
        outer, inner = (SWITCH_COLUMNS[0], SWITCH_COLUMNS[1]) if drain == "tail" else (SWITCH_COLUMNS[1], SWITCH_COLUMNS[0])
        bar_left = min(bar_left, left + inner)
        bar_right = max(bar_right, left + inner + COLUMN_W)

        drain_x = left + outer + COLUMN_W / 2
        drain_y = y + (TAIL_Y if drain == "tail" else VDD_Y)
        box(METAL1, drain_x - 0.08, drain_y, drain_x + 0.08, y + SWITCH_Y + 0.01)
        via1(drain_x, drain_y)

        gate_x = left + sum(SWITCH_FINGER) / 2
        head = y + SWITCH_Y + SWITCH_W
        box(GATPOLY, gate_x - 0.15, head + 0.17, gate_x + 0.15, head + 0.55)
        square(CONT, gate_x, head + 0.4, 0.16)
        track_y = y + band_y(gate)
        box(METAL1, gate_x - 0.08, head + 0.27, gate_x + 0.08, track_y)
        via1(gate_x, track_y)
    box(METAL1, bar_left, y + SWITCH_Y - 0.3, bar_right, y + SWITCH_Y + 0.05)


# inverter pairs for the bit drivers and the enable
def logic_pair(x, y, second):
    """Two inverters in a row (second = "inverter"), or an inverter driving the iref pull-down."""
    pitch = 1.8
    pmos_y = y + 1.6
    rail_vss = (y - 1.3, y - 0.9)
    rail_vdd = (pmos_y + LOGIC_PMOS_W + 0.3, pmos_y + LOGIC_PMOS_W + 0.7)
    source_x, drain_x = LOGIC_COLUMNS

    for slot in (0, 1):
        left = x + slot * pitch
        pull_down = slot == 1 and second != "inverter"
        nmos, width = (off_nmos, OFF_W) if pull_down else (logic_nmos, LOGIC_NMOS_W)
        place(nmos, left, y + 0.5 - width)
        box(METAL1, left + source_x, rail_vss[0], left + source_x + COLUMN_W, y + 0.5 - width + 0.01)

        # gate contact to the left, between the devices
        contact_x = left - 0.3
        box(GATPOLY, contact_x - 0.15, y + 0.9, left + LOGIC_FINGER[1], y + 1.2)
        poly_contact(contact_x, y + 1.05)
        box(METAL1, contact_x - 0.13, y + 0.85, contact_x + 0.13, y + 1.25)

        if pull_down:
            box(GATPOLY, left + LOGIC_FINGER[0], y + 0.5 + 0.18, left + LOGIC_FINGER[1], y + 1.2)
        else:
            place(logic_pmos, left, pmos_y)
            box(GATPOLY, left + LOGIC_FINGER[0], y + 0.5 + 0.18, left + LOGIC_FINGER[1], pmos_y - 0.18)
            box(METAL1, left + source_x, pmos_y + LOGIC_PMOS_W - 0.01, left + source_x + COLUMN_W, rail_vdd[1])
            box(METAL1, left + drain_x, y + 0.49, left + drain_x + COLUMN_W, pmos_y + 0.01)

    # first output to the second input, widened under the via of the first output
    box(METAL1, x + drain_x, y + 0.97, x + pitch - 0.17, y + 1.13)
    box(METAL1, x + drain_x - 0.025, y + 0.97, x + drain_x + COLUMN_W + 0.025, y + 1.3)

    # rails, taps and well
    box(METAL1, x - 2.6, rail_vss[0], x + pitch + 1.0, rail_vss[1])
    box(METAL1, x - 2.6, rail_vdd[0], x + pitch + 1.0, rail_vdd[1])
    place(ptap, x - 1.6, y - 1.4)
    place(ntap, x - 1.7, rail_vdd[1] - 1.1)
    box(NWELL, x - 2.0, pmos_y - 0.31, x + pitch + 1.12, rail_vdd[1] + 0.2)
    stack_to_metal4(x - 2.35, sum(rail_vss) / 2)
    stack_to_metal4(x - 2.35, sum(rail_vdd) / 2)

    return {
        "input": (x - 0.3, y + 1.05),
        "first": (x + drain_x + COLUMN_W / 2, y + 1.3),
        "second": (x + pitch + drain_x + COLUMN_W / 2, y + 0.7 if second == "inverter" else y),
        "vss": sum(rail_vss) / 2,
        "vdd": sum(rail_vdd) / 2,
    }


# floor plan
grid = assign_units()

DRIVER_X = 3.0
x = DRIVER_X + 3.6
bit_trunks = {}
for index in range(BAND_TRACKS - 1):
    bit, polarity = divmod(index, 2)
    bit_trunks[f"d{bit}{'tb'[polarity]}"] = (x, x + BIT_TRUNK_W)
    x += BIT_TRUNK_PITCH
x += TRUNK_GAP - (BIT_TRUNK_PITCH - BIT_TRUNK_W)
power_trunks = {}
for name, width in (("iref", IREF_TRUNK_W), ("tail", TAIL_TRUNK_W), ("vdd", POWER_TRUNK_W), ("vss", POWER_TRUNK_W)):
    power_trunks[name] = (x, x + width)
    x += width + TRUNK_GAP
ARRAY_X = x
ARRAY_Y = -DUMMY_ROW_Y + 1.0
ARRAY_RIGHT = ARRAY_X + (COLUMNS + 1) * TILE_W + SINK_ACTIV_W + 1.26
trunks = {**bit_trunks, **power_trunks}


def track(net, y, height):
    """A metal2 track from its trunk across the array, with via2 onto the trunk."""
    left, right = trunks[net]
    box(METAL2, left, y - height / 2, ARRAY_RIGHT, y + height / 2)
    centre = (left + right) / 2
    count = max(1, int((right - left - 0.2) / 0.5))
    for step in range(count):
        offset = (step - (count - 1) / 2) * 0.5
        if height >= 0.7:
            via2(centre + offset, y - 0.21)
            via2(centre + offset, y + 0.21)
        else:
            via2(centre + offset, y)


# array
for row in range(-1, ROWS + 1):
    y = ARRAY_Y + row * TILE_H if row >= 0 else ARRAY_Y + DUMMY_ROW_Y
    if row == ROWS:
        y = ARRAY_Y + ROWS * TILE_H
    for column in range(COLUMNS + 2):
        x = ARRAY_X + column * TILE_W
        position = (column - 1, row)
        if position not in grid:
            sink_tile(x, y, "dummy")
            continue
        group, _ = grid[position]
        if group == "spare":
            sink_tile(x, y, "dummy")
        elif group == "fixed":
            sink_tile(x, y, "fixed")
        else:
            sink_tile(x, y, "switched", bit=int(group[3:]))

    track("vss", y + VSS_Y, 0.8)
    if 0 <= row < ROWS:
        track("iref", y + IREF_Y, 0.38)
        track("tail", y + TAIL_Y, TAIL_TRACK_H)
        track("vdd", y + VDD_Y, 0.5)
        for net in list(bit_trunks) + ["vdd"]:
            track(net, y + band_y(net), TRACK_W)

# trunks
array_bottom = ARRAY_Y + DUMMY_ROW_Y + VSS_Y - 0.4
array_top = ARRAY_Y + ROWS * TILE_H + VSS_Y + 0.4
for name, (left, right) in power_trunks.items():
    box(METAL3, left, array_bottom, right, array_top)
    label(METAL3_PIN, METAL3_TEXT, name, (left + right) / 2, ARRAY_Y + ROWS * TILE_H / 2)

# drivers beside the array, between its band lines
drivers = [f"d{bit}" for bit in range(BITS)] + ["en"]
first_row = (ROWS - len(drivers)) // 2
driver_bottom = None
for number, name in enumerate(drivers):
    y = ARRAY_Y + (first_row + number) * TILE_H + 2.0
    pins = logic_pair(DRIVER_X, y, "inverter" if name != "en" else "pull-down")
    label(METAL1_PIN, METAL1_TEXT, name, *pins["input"])
    for rail in ("vss", "vdd"):
        box(METAL4, DRIVER_X - 2.6, pins[rail] - 0.2, sum(power_trunks[rail]) / 2 + 0.3, pins[rail] + 0.2)
        via3(sum(power_trunks[rail]) / 2, pins[rail])

    if name == "en":
        outputs = [("iref", pins["second"])]
    else:
        outputs = [(f"{name}b", pins["first"]), (f"{name}t", pins["second"])]
    for net, (out_x, out_y) in outputs:
        via1(out_x, out_y)
        left, right = trunks[net]
        box(METAL2, out_x - 0.2, out_y - 0.15, right, out_y + 0.15)
        via2((left + right) / 2, out_y)
        if driver_bottom is None or out_y < driver_bottom:
            driver_bottom = out_y

band_bottom = ARRAY_Y + BAND_Y
band_top = ARRAY_Y + (ROWS - 1) * TILE_H + BAND_TOP
for net, (left, right) in bit_trunks.items():
    box(METAL3, left, min(driver_bottom, band_bottom) - 0.3, right, band_top)

options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(sys.argv[1], options)
