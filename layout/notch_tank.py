import os
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("PDK_ROOT is not set, so the kit's PCells cannot be found")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# device sizes, um, as in circuits/notch_tank.sp
UNIT_CAP_W = 2.7
UNIT_CAP_L = 2.7
UNIT_SWITCH_W = 3.6
UNIT_SWITCH_NG = 2
BASE_CAP_W = 6.0
BASE_CAP_L = 6.0
BASE_SWITCH_W = 14.4
BASE_SWITCH_NG = 2
PULLDOWN_W = 0.5
PULLDOWN_L = 33.0
PAIR_W = 68.0
PAIR_NG = 8
COUPLING_CAP_W = 11.0
COUPLING_CAP_L = 11.0
BIAS_W = 0.5
BIAS_L = 40.0
NAND_W = 1.0
INV_P_W = 1.0
INV_N_W = 0.5
GATE_L = 0.13
BITS = 5

# bit of each unit slice, counted outward from the pair
LOWER_BITS = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4, 0]
UPPER_BITS = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4]

# floorplan, um
GRID = 0.005
BUS_PITCH = 0.6
CAP_INNER = 2.5
RES_GAP = 0.8
RAIL = 0.3
STAGE_X = [-9.2, -5.6, 2.0, 5.6, 9.2]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("notch_tank")
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def device(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {k: v for k, v in params.items()})
    return pcells[key]


def um(value):
    return f"{value:g}u"


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes_of(cell, name, trans):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    boxes = [p.bbox().to_dtype(layout.dbu).transformed(trans) for p in region.each()]
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def via(x, y, lower, upper, columns=1, rows=1):
    # cuts and landing pads from metal `lower` up to metal `upper`
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = CUTS[level]
        if cut == "TopVia1":
            size, space, below, above = 0.42, 0.42, 0.1, 0.42
        else:
            size, space, below, above = 0.19, 0.22, 0.05, 0.05
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for i in range(columns):
            for j in range(rows):
                cx = x - width / 2 + i * (size + space)
                cy = y - height / 2 + j * (size + space)
                box(cut, cx, cy, cx + size, cy + size)
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            half_w = width / 2 + margin
            half_h = height / 2 + margin
            if metal not in ("Metal1", "TopMetal1"):
                half_w = max(half_w, 0.19)
                half_h = max(half_h, 0.19)
            box(metal, x - half_w, y - half_h, x + half_w, y + half_h)


def poly_contact(x1, x2, y1):
    # poly bar with a row of contacts under a metal1 bar
    box("GatPoly", x1, y1, x2, y1 + 0.3)
    count = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34))
    span = count * 0.16 + (count - 1) * 0.18
    start = (x1 + x2) / 2 - span / 2
    for i in range(count):
        cx = start + i * 0.34
        box("Cont", cx, y1 + 0.07, cx + 0.16, y1 + 0.23)
    middle = (x1 + x2) / 2
    half = max(span / 2 + 0.05, 0.2)
    box("Metal1", middle - half, y1 + 0.02, middle + half, y1 + 0.28)


def mos(kind, width, fingers, x, y_bottom, mirror=False):
    """Kit MOS with its active area's left edge (right edge when mirrored) at x; returns strips and gates."""
    cell = device(kind, w=um(width), l=um(GATE_L), ng=str(fingers))
    if mirror:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x, y_bottom))
    else:
        trans = db.DTrans(db.DVector(x, y_bottom))
    place(cell, trans)
    return shapes_of(cell, "Metal1", trans), shapes_of(cell, "GatPoly", trans)


def active_width(fingers):
    return 0.3 + 0.51 * fingers


def strip_bar(strips, y, x_from=None, x_to=None):
    # via1 on each strip given, joined by a metal2 bar
    for strip in strips:
        via(strip.center().x, y, "Metal1", "Metal2")
    xs = [s.center().x for s in strips]
    left = min(xs + ([x_from] if x_from is not None else [])) - 0.19
    right = max(xs + ([x_to] if x_to is not None else [])) + 0.19
    box("Metal2", left, y - 0.19, right, y + 0.19)


def gate_bar(gates, y_bottom):
    # tie every gate to one poly bar below the active area
    left = min(g.left for g in gates)
    right = max(g.right for g in gates)
    for gate in gates:
        if gate.bottom > y_bottom + 0.3:
            box("GatPoly", gate.left, y_bottom + 0.3, gate.right, gate.bottom + 0.01)
    poly_contact(left, right, y_bottom)


def ptap(x, y):
    cell = device("ptap1")
    place(cell, db.DTrans(db.DVector(x - 0.39, y - 0.39)))


def bus_x(index):
    return (index - 2.5) * BUS_PITCH


# gate bus: en, then g0 to g4
BUS_EN = 0
lines = {}


def bus_tap(index, x, y):
    """Metal2 stub from (x, y) to a bus line, with the via onto the line."""
    target = bus_x(index)
    box("Metal2", min(x, target) - 0.19, y - 0.145, max(x, target) + 0.19, y + 0.145)
    via(target, y, "Metal2", "Metal3")
    low, high = lines.get(index, (y, y))
    lines[index] = (min(low, y), max(high, y))


def boundary(y, half_width):
    # vss rail with a substrate tie on the axis
    box("Metal1", -half_width, y - RAIL / 2, half_width, y + RAIL / 2)
    ptap(0, y)


def resistor(width, length, x_inner, y_center, side):
    """Horizontal rppd running outward from x_inner on one side; returns inner and outer head centres."""
    cell = device("rppd", w=um(width), l=um(length))
    # the pcell runs along y from 0 to length with heads beyond both ends
    if side > 0:
        trans = db.DTrans(db.DTrans.R270, db.DVector(x_inner, y_center + width / 2))
    else:
        trans = db.DTrans(db.DTrans.R90, db.DVector(-x_inner, y_center - width / 2))
    place(cell, trans)
    heads = shapes_of(cell, "Metal1", trans)
    heads.sort(key=lambda b: abs(b.center().x))
    return heads[0], heads[-1]


def cap(width, length, x_inner, y_bottom, side):
    """cmim with its MIM inner edge at |x| = x_inner; returns the bottom plate box."""
    cell = device("cmim", w=um(width), l=um(length))
    x = x_inner if side > 0 else -x_inner - width
    place(cell, db.DTrans(db.DVector(x, y_bottom)))
    return db.DBox(x - 0.6, y_bottom - 0.6, x + width + 0.6, y_bottom + length + 0.6)


def slice_pitch(cap_length, switch_width, fingers):
    return snap(max(cap_length + 1.6, switch_width / fingers + 1.7))


def bank_slice(y0, cap_w, cap_l, switch_w, fingers, gate_index):
    """A switched cell: cmim to each tank node, the switch across the axis, and one pull-down a side."""
    pitch = slice_pitch(cap_l, switch_w, fingers)
    finger = switch_w / fingers

    # switch on the axis, gate tied below the active area
    act_bottom = y0 + 0.98
    strips, gates = mos("nmos", switch_w, fingers, -active_width(fingers) / 2, act_bottom)
    gate_bar(gates, y0 + 0.5)
    via(0, y0 + 0.65, "Metal1", "Metal2")
    bus_tap(gate_index, 0, y0 + 0.65)

    # even strips to the a side, odd strips to the b side, bars kept apart to limit the coupling across the switch
    y_mid = act_bottom + finger / 2
    y_even, y_odd = act_bottom + 0.3, act_bottom + finger - 0.3
    jog = active_width(fingers) / 2 + 0.45
    strip_bar(strips[0::2], y_even, x_from=-jog)
    strip_bar(strips[1::2], y_odd, x_to=jog)
    box("Metal2", -jog - 0.19, y_even - 0.19, -jog + 0.19, y_mid + 0.19)
    box("Metal2", jog - 0.19, y_mid - 0.19, jog + 0.19, y_odd + 0.19)

    # internal nodes go up to the bottom plate at once, and reach the pull-down on metal5
    drop = max(CAP_INNER - 0.25, jog + 0.4)
    cap_bottom = y0 + (pitch - cap_l) / 2
    for side in (-1, 1):
        plate = cap(cap_w, cap_l, CAP_INNER, cap_bottom, side)
        inner, outer = resistor(PULLDOWN_W, PULLDOWN_L, plate.right + RES_GAP if side > 0 else -plate.left + RES_GAP, y_mid, side)
        box("Metal2", side * jog, y_mid - 0.19, side * drop, y_mid + 0.19)
        via(side * drop, y_mid, "Metal2", "Metal5")
        via(inner.center().x, y_mid, "Metal1", "Metal5")
        edge = plate.right if side > 0 else plate.left
        box("Metal5", edge - side * 0.1, y_mid - 0.2, inner.center().x, y_mid + 0.2)
        # far end of the pull-down to the vss rail above
        box("Metal1", outer.left, outer.bottom, outer.right, y0 + pitch)
    return pitch


def pair_row(y0):
    """Cross-coupled pair, mirrored about the axis, sources joined in the middle."""
    finger = PAIR_W / PAIR_NG
    act_bottom = y0 + 0.98
    y_tail, y_drain = act_bottom + 0.3, act_bottom + finger - 0.3
    gate_y = y0 + 0.5
    taps = {}
    tail_strips = []
    for side in (-1, 1):
        strips, gates = mos("nmos", PAIR_W, PAIR_NG, side * 0.3, act_bottom, mirror=side < 0)
        gate_bar(gates, gate_y)
        tail_strips += strips[0::2]
        drains = strips[1::2]
        strip_bar(drains, y_drain)
        x_bus = side * (CAP_INNER + UNIT_CAP_W / 2)
        via(x_bus, y_drain, "Metal2", "Metal4", columns=3)
        via(x_bus, y_drain, "Metal4", "TopMetal1", columns=1)
        x_gate = side * min(CAP_INNER + UNIT_CAP_W + 1.4, active_width(PAIR_NG) - 0.3)
        taps[side] = (x_gate, gate_y + 0.15)
    strip_bar(tail_strips, y_tail)
    label("Metal2", "tail", 0, y_tail)
    return slice_pitch(0, PAIR_W, PAIR_NG), taps


def coupling_row(y0, gate_taps):
    """Coupling cmim and gate bias rppd a side; each gate crosses to the far device on metal4."""
    pitch = snap(COUPLING_CAP_L + 1.6)
    cap_bottom = y0 + (pitch - COUPLING_CAP_L) / 2
    y_center = y0 + pitch / 2
    y_bias = y0 + 0.6
    heads = []
    for index, side in enumerate((-1, 1)):
        plate = cap(COUPLING_CAP_W, COUPLING_CAP_L, CAP_INNER, cap_bottom, side)
        inner, outer = resistor(BIAS_W, BIAS_L, plate.right + RES_GAP if side > 0 else -plate.left + RES_GAP, y_center, side)
        via(inner.center().x, y_center, "Metal1", "Metal5")
        edge = plate.right if side > 0 else plate.left
        box("Metal5", edge, y_center - 0.3, inner.center().x, y_center + 0.3)
        via(outer.center().x, y_center, "Metal1", "Metal4")
        box("Metal4", outer.center().x - 0.15, y_bias, outer.center().x + 0.15, y_center)
        heads.append(outer.center().x)

        # this plate drives the gate of the device on the other side
        x_gate, y_gate = gate_taps[-side]
        y_cross = y0 + pitch - 1.0 - 0.8 * index
        x_drop = side * (CAP_INNER + 0.8)
        via(x_drop, y_cross, "Metal4", "Metal5")
        box("Metal4", x_drop, y_cross - 0.15, x_gate, y_cross + 0.15)
        box("Metal4", x_gate - 0.15, y_cross, x_gate + 0.15, y_gate)
        via(x_gate, y_gate, "Metal1", "Metal4")
    box("Metal4", heads[0] - 0.15, y_bias - 0.15, heads[1] + 0.15, y_bias + 0.15)
    label("Metal4", "vb_pair", 0, y_bias)
    return pitch


def logic_rows(y_vdd):
    """Heights of the gating logic: pmos row, contact row, nmos row and the vss rail above."""
    y_p = y_vdd + 1.0
    p_top = y_p + max(NAND_W, INV_P_W)
    y_n = p_top + 1.4
    y_vss = snap(y_n + max(NAND_W, INV_N_W) + 0.6)
    return y_p, p_top, y_n, y_vss


def gating_stage(x0, bit, y_vdd, en_y, jog_y):
    """NAND of en and c<bit> followed by an inverter, pmos row below the nmos row."""
    y_p, p_top, y_n, y_vss = logic_rows(y_vdd)
    p_strips, p_gates = mos("pmos", 2 * NAND_W, 2, x0, y_p)
    n_strips, n_gates = mos("nmos", 2 * NAND_W, 2, x0, y_n)
    pi_strips, pi_gates = mos("pmos", INV_P_W, 1, x0 + 2.0, y_p)
    ni_strips, ni_gates = mos("nmos", INV_N_W, 1, x0 + 2.0, y_n)

    # gates run through from the pmos to the nmos row
    for upper, lower in zip(n_gates + ni_gates, p_gates + pi_gates):
        box("GatPoly", lower.left, lower.top - 0.01, lower.right, upper.bottom + 0.01)

    # supplies
    for strip in (p_strips[0], p_strips[2], pi_strips[0]):
        box("Metal1", strip.left, y_vdd, strip.right, strip.bottom)
    for strip in (n_strips[2], ni_strips[0]):
        box("Metal1", strip.left, strip.top, strip.right, y_vss)

    # code input and enable contacts
    c_gate, e_gate = p_gates[0], p_gates[1]
    y_pad = p_top + 0.25
    box("GatPoly", c_gate.right - 0.43, y_pad, c_gate.right, y_pad + 0.3)
    box("Cont", c_gate.right - 0.36, y_pad + 0.07, c_gate.right - 0.2, y_pad + 0.23)
    box("Metal1", c_gate.right - 0.41, y_pad, c_gate.right - 0.15, y_pad + 0.35)
    label("Metal1", f"c{bit}", c_gate.right - 0.28, y_pad + 0.15)
    box("GatPoly", e_gate.left, y_pad, e_gate.left + 0.43, y_pad + 0.3)
    box("Cont", e_gate.left + 0.2, y_pad + 0.07, e_gate.left + 0.36, y_pad + 0.23)
    box("Metal1", e_gate.left + 0.15, y_pad, e_gate.left + 0.41, y_pad + 0.35)
    via(e_gate.left + 0.28, en_y, "Metal1", "Metal2")

    # nand node to the inverter gate
    y_nand = p_top + 0.87
    nand_p, nand_n = p_strips[1], n_strips[0]
    inv_gate = pi_gates[0]
    box("Metal1", nand_p.left, nand_p.top, nand_p.right, y_nand + 0.26)
    box("Metal1", nand_n.left, y_nand, inv_gate.left - 0.02, y_nand + 0.26)
    box("Metal1", nand_n.left, y_nand, nand_n.right, nand_n.bottom)
    box("GatPoly", inv_gate.left - 0.3, y_nand - 0.02, inv_gate.right, y_nand + 0.28)
    box("Cont", inv_gate.left - 0.23, y_nand + 0.05, inv_gate.left - 0.07, y_nand + 0.21)

    # output up to the bus
    out_p, out_n = pi_strips[1], ni_strips[1]
    x_out = out_p.center().x
    box("Metal1", out_p.left, out_p.top, out_p.right, out_n.bottom)
    y_out = y_nand + 0.13
    box("Metal1", x_out - 0.105, y_out - 0.145, x_out + 0.105, y_out + 0.145)
    via(x_out, y_out, "Metal1", "Metal3")
    box("Metal3", x_out - 0.1, min(y_out, jog_y), x_out + 0.1, max(y_out, jog_y))
    via(x_out, jog_y, "Metal3", "Metal4")
    target = bus_x(bit + 1)
    box("Metal4", min(x_out, target) - 0.19, jog_y - 0.15, max(x_out, target) + 0.19, jog_y + 0.15)
    via(target, jog_y, "Metal3", "Metal4")
    low, high = lines.get(bit + 1, (jog_y, jog_y))
    lines[bit + 1] = (min(low, jog_y), max(high, jog_y))

    # n-well tie under the vdd rail
    box("Activ", x0, y_vdd - 0.15, x0 + 2.81, y_vdd + 0.15)
    for i in range(7):
        box("Cont", x0 + 0.1 + i * 0.4, y_vdd - 0.08, x0 + 0.26 + i * 0.4, y_vdd + 0.08)


def build():
    # gating logic at the bottom
    y_vdd = 0.0
    y_p, p_top, y_n, y_vss = logic_rows(y_vdd)
    en_y = p_top + 0.425
    # each output reaches its bus line on metal4 at its own height, clear of the other stages' vias
    jogs = [0.3, 1.0, 1.7, y_vss - 1.2, y_vss - 0.6]
    for bit in range(BITS):
        gating_stage(STAGE_X[bit], bit, y_vdd, en_y, jogs[bit])
    left, right = min(STAGE_X) - 0.4, max(STAGE_X) + 2.81 + 0.4
    box("Metal1", left, y_vdd - 0.3, right, y_vdd + 0.3)
    box("NWell", left - 0.2, y_vdd - 0.6, right + 0.2, p_top + 0.31)
    box("Metal2", left, en_y - 0.145, right, en_y + 0.145)
    label("Metal1", "vdd", 0, y_vdd)
    label("Metal2", "en", left + 0.2, en_y)
    via(bus_x(BUS_EN), en_y, "Metal2", "Metal3")
    lines[BUS_EN] = (en_y, en_y)

    # vss straps just clear of the longest resistor
    widest = max(UNIT_CAP_W, BASE_CAP_W, COUPLING_CAP_W) + 1.2
    half_width = snap(CAP_INNER - 0.6 + widest + RES_GAP + max(PULLDOWN_L, BIAS_L) + 1.8)

    # lower bank, far end first
    y = y_vss
    for bit in reversed(LOWER_BITS):
        boundary(y, half_width)
        y += bank_slice(y, UNIT_CAP_W, UNIT_CAP_L, UNIT_SWITCH_W, UNIT_SWITCH_NG, bit + 1)
    bank_top = y

    # coupling caps, pair, base cell
    boundary(y, half_width)
    coupling_y = y
    y += snap(COUPLING_CAP_L + 1.6)
    boundary(y, half_width)
    pitch, taps = pair_row(y)
    coupling_row(coupling_y, taps)
    y += pitch
    boundary(y, half_width)
    y += bank_slice(y, BASE_CAP_W, BASE_CAP_L, BASE_SWITCH_W, BASE_SWITCH_NG, BUS_EN)

    # upper bank
    for bit in UPPER_BITS:
        boundary(y, half_width)
        y += bank_slice(y, UNIT_CAP_W, UNIT_CAP_L, UNIT_SWITCH_W, UNIT_SWITCH_NG, bit + 1)
    boundary(y, half_width)
    label("Metal1", "vss", 0, y)

    # vss straps at both edges
    for side in (-1, 1):
        box("Metal1", side * half_width, y_vss - RAIL / 2, side * (half_width - 1.0), y + RAIL / 2)

    # tank nodes on topmetal1 over the cap top plates
    first_cap = y_vss + (slice_pitch(UNIT_CAP_L, UNIT_SWITCH_W, UNIT_SWITCH_NG) - UNIT_CAP_L) / 2
    last_cap = y - (slice_pitch(UNIT_CAP_L, UNIT_SWITCH_W, UNIT_SWITCH_NG) + UNIT_CAP_L) / 2
    for side, name in ((-1, "a"), (1, "b")):
        # the pcell's top plate overhangs its MIM by 10 nm, so the bus does the same
        box("TopMetal1", side * (CAP_INNER - 0.01), first_cap - 0.01, side * (CAP_INNER + UNIT_CAP_W + 0.01), last_cap + UNIT_CAP_L + 0.01)
        label("TopMetal1", name, side * (CAP_INNER + UNIT_CAP_W / 2), bank_top)

    # gate bus lines
    for index, (low, high) in lines.items():
        x = bus_x(index)
        box("Metal3", x - 0.1, low, x + 0.1, high)


if __name__ == "__main__":
    build()
    layout.write(sys.argv[1])
