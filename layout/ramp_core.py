"""Draws the ramp core (spice/ramp_core.spice) into a GDS file."""

import argparse

import klayout.db as db

# sizes of the trim, the decoupling and the input strap, in nm
TRIM_SIDE = 5840      # xctrim on CREF, w = l
DECAP_SIDE = 20000    # xcp on vbp and xcc1 on vbc, w = l
RIN_LENGTH = 520      # xrin; Magic's full rules refuse a high-po body under 0.51 um

PITCH = 5000
AXIS = 14 * PITCH
HALF = ["t", "1", "2", "1", "2", "a", "2", "1", "2", "1", "a", "1", "2"]
COLUMNS = ["dummy"] + HALF + ["R"] + [{"t": "n"}.get(kind, kind) for kind in reversed(HALF)] + ["dummy"]

# rows, from the top
BARS = [-810 - 830 * k for k in range(4)]          # bottoms of the 0.35 um resistor bars
RAIL_VDDA = (-5700, -4700)
SOURCE_ROW = -19880                                 # diffusion bottom; 13.58 um tall
A_TRACKS = [-20600, -21400, -22200]                 # a1, a2, bias a (r4 and start at the left end)
CASCODE_ROW = -24080                                # 1.08 um tall
X_TRACKS = [-24800, -25600, -26400]                 # x1, x2, IREF (vbc and vbn at the ends)
JOG = -26960                                       # column 14 to the reference switch
SWITCH_ROW = -28840                                 # origin of the switch cells
NWELL_BOTTOM = -31580
CONTROL = [-32200 - 800 * k for k in range(6)] + [-37600]  # CHARGE_B, CHARGE, CHARGE_REF_B, CHARGE_REF, RESET_REF, RESET, VBN
RAIL_VSSA = (-44600, -43500)
STAGE_RUN = -47000                                  # VO runs above the array
REF_HOP = (-46000, -48000)                          # VREF on metal 3 under the VO runs
ARRAY_TOP = -52000
UNIT, GAP = 7750, 2400
BRIDGE = 3280                                       # metal 5 crossing, 0.8 um clear of the strap below
ARRAY_LEFT = AXIS - 2 * UNIT - GAP - GAP // 2
REF_OUT = ARRAY_LEFT + UNIT + GAP // 2               # VREF drops straight into the array's left channel

# margin verticals on metal 4, left of the columns
START_X, VBC_X, VBP_X, R4_X, VDDA_X = -5250, -6250, -7250, -8250, -9250
VBN_X = 145000
SPINE = 2400                                        # dummy gates and the VDDA spine, outside column 0
STAGE = 36000                                       # stage 1's switch; stage 2 is its mirror image about AXIS
OUT_X, DUMP_X, RISER_X = STAGE + 2000, STAGE + 7000, STAGE + 6000

# kit layers and rules
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut, size, space, enclosure below, enclosure above, smallest pad below and above
VIAS = {
    "li": ("mcon", 170, 190, 80, 60, 330, 290),
    "met1": ("via1", 150, 170, 85, 85, 320, 320),
    "met2": ("via2", 200, 200, 85, 65, 370, 500),
    "met3": ("via3", 200, 200, 90, 65, 500, 500),
    "met4": ("via4", 800, 800, 190, 310, 1180, 1600),
}

SD_END = 290     # diffusion beyond the last gate: 60 to the contact, 170 contact, 60 enclosure
IMPLANT = 125    # select enclosure of diffusion


class Canvas:
    """Shapes of one cell, in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def grown(self, layer, box, by):
        return self.box(layer, box.left - by, box.bottom - by, box.right + by, box.top + by)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.Text(text, x, y))

    def place(self, child, trans):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight segment between two points, reaching half its width past each."""
        half = width // 2
        return self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(self, layer, points, width):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2, width)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred."""
        pitch = size + space
        nx, ny = max(1, (x2 - x1 - size) // pitch + 1), max(1, (y2 - y1 - size) // pitch + 1)
        left = (x1 + x2 - (nx - 1) * pitch - size) // 2
        bottom = (y1 + y2 - (ny - 1) * pitch - size) // 2
        boxes = []
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                boxes.append(self.box(layer, x, y, x + size, y + size))
        return boxes

    def via(self, low, x1, y1, x2, y2):
        """Cuts between metal low and the one above over a box, with both pads."""
        cut, size, space, below, above, pad_below, pad_above = VIAS[low]
        boxes = self.cuts(cut, x1, y1, x2, y2, size, space)
        left, bottom = min(b.left for b in boxes), min(b.bottom for b in boxes)
        right, top = max(b.right for b in boxes), max(b.top for b in boxes)
        for layer, enclosure, pad in ((low, below, pad_below), (METALS[METALS.index(low) + 1], above, pad_above)):
            grow_x = max(enclosure, (pad - (right - left) + 1) // 2)
            grow_y = max(enclosure, (pad - (top - bottom) + 1) // 2)
            self.box(layer, snap(left - grow_x), snap(bottom - grow_y), snap(right + grow_x, 1), snap(top + grow_y, 1))

    def stack(self, x, y, low, high):
        """One via at each level at a point, from metal low up to metal high."""
        for level in METALS[METALS.index(low):METALS.index(high)]:
            size = VIAS[level][1]
            self.via(level, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def snap(value, up=0):
    """To the 5 nm grid, down or up."""
    return (value + 4 * up) // 5 * 5 if up else value // 5 * 5


def contact_row(canvas, u1, u2, v1, v2, along_x, metal=True):
    """Licons, li, mcons and metal 1 along a diffusion or tap strip; the contacts sit between v1 and v2."""
    def box(layer, a1, b1, a2, b2):
        return canvas.box(layer, a1, b1, a2, b2) if along_x else canvas.box(layer, b1, a1, b2, a2)

    count = max(1, (u2 - u1 - 170) // 340 + 1)
    first = (u1 + u2 - (count - 1) * 340 - 170) // 2
    centre = (v1 + v2) // 2
    low, high = centre - 85, centre + 85
    for i in range(count):
        box("licon", first + i * 340, low, first + i * 340 + 170, high)
    span_low, span_high = first - 80, first + (count - 1) * 340 + 170 + 80
    if span_high - span_low < 350:
        grow = (350 - (span_high - span_low) + 1) // 2
        span_low, span_high = span_low - grow, span_high + grow
    strip = box("li", span_low, low, span_high, high)
    if not metal:
        return strip
    mcons = max(1, (span_high - span_low - 170) // 360 + 1)
    start = snap((span_low + span_high - (mcons - 1) * 360 - 170) // 2)
    for i in range(mcons):
        box("mcon", start + i * 360, low, start + i * 360 + 170, high)
    metal_low, metal_high = start - 60, start + (mcons - 1) * 360 + 170 + 60
    if metal_high - metal_low < 400:
        grow = snap((400 - (metal_high - metal_low) + 9) // 2, 1)
        metal_low, metal_high = metal_low - grow, metal_high + grow
    return box("met1", metal_low, low - 30, metal_high, high + 30)


def mos(canvas, kind, x, y, w, l, nets, vertical=True, middle=460, reach=130):
    """A transistor strip at (x, y), its width w across and its gates stacked along y (vertical) or x.

    nets names the diffusions between the gates, so len(nets) - 1 gates. Returns the metal 1 box of each
    diffusion, the poly box of each gate and the diffusion.
    """
    def box(layer, u1, v1, u2, v2):
        return canvas.box(layer, x + u1, y + v1, x + u2, y + v2) if vertical else canvas.box(layer, x + v1, y + u1, x + v2, y + u2)

    gates = len(nets) - 1
    regions, v = [], 0
    for index in range(len(nets)):
        length = SD_END if index in (0, gates) else middle
        regions.append((v, v + length))
        v += length + (l if index < gates else 0)
    diff = box("diff", 0, 0, w, v)
    canvas.grown("psdm" if kind == "p" else "nsdm", diff, IMPLANT)
    polys = [box("poly", -reach, regions[i][1], w + reach, regions[i][1] + l) for i in range(gates)]
    metals = []
    for index, (v1, v2) in enumerate(regions):
        if index == 0:
            v1, v2 = v2 - 230, v2 - 60
        elif index == gates:
            v1, v2 = v1 + 60, v1 + 230
        if vertical:
            metals.append(contact_row(canvas, x + 60, x + w - 60, y + v1, y + v2, True))
        else:
            metals.append(contact_row(canvas, y + 60, y + w - 60, x + v1, x + v2, False))
    return {"sd": metals, "gates": polys, "diff": diff}


def poly_contact(canvas, x, y):
    """Licon on a poly pad at (x, y), up to a metal 1 pad; the poly pad is 270 by 330."""
    canvas.box("poly", x - 135, y - 165, x + 135, y + 165)
    canvas.box("licon", x - 85, y - 85, x + 85, y + 85)
    canvas.box("npc", x - 185, y - 185, x + 185, y + 185)
    canvas.box("li", x - 85, y - 165, x + 85, y + 165)
    canvas.box("mcon", x - 85, y - 85, x + 85, y + 85)
    return canvas.box("met1", x - 145, y - 145, x + 145, y + 145)


def tap(canvas, kind, x1, y1, x2, y2, metal=True):
    """A substrate (p) or well (n) tap strip, contacted to metal 1 (or li only) along its length."""
    strip = canvas.box("tap", x1, y1, x2, y2)
    canvas.grown("psdm" if kind == "p" else "nsdm", strip, IMPLANT)
    if x2 - x1 >= y2 - y1:
        return contact_row(canvas, x1 + 120, x2 - 120, y1, y2, True, metal)
    return contact_row(canvas, y1 + 120, y2 - 120, x1, x2, False, metal)


def mim(canvas, x, y, width, height):
    """cap_mim_m3_1 with its top plate on metal 4; the metal 3 bottom plate is drawn by the caller."""
    canvas.box("capm", x, y, x + width, y + height)
    vias = canvas.cuts("via3", x + 200, y + 200, x + width - 200, y + height - 200, 200, 200)
    left, bottom = min(b.left for b in vias), min(b.bottom for b in vias)
    right, top = max(b.right for b in vias), max(b.top for b in vias)
    return canvas.box("met4", left - 65, bottom - 65, right + 65, top + 65)


def resistor(canvas, x, y, w, l):
    """res_high_po along x from (x, y), w wide: body l long, and a 2 um licon head at each end.

    Returns the li box of each head. RPM, PSDM and NPC are the caller's, so that neighbours share them.
    """
    head = 2080
    canvas.box("poly", x, y, x + l + 2 * head, y + w)
    canvas.box("polyres", x + head, y, x + head + l, y + w)
    slots = max(1, (w - 190 - 160) // 710 + 1) if w > 350 else 1
    heads = []
    for start in (x + 80, x + head + l):
        first = y + (w - (slots - 1) * 710 - 190) // 2
        for i in range(slots):
            canvas.box("licon", start, first + i * 710, start + 2000, first + i * 710 + 190)
        heads.append(canvas.box("li", start - 80, y, start + 2080, y + w))
    return heads


# ramp core
def column_x(index):
    return index * PITCH


def mirrored(x):
    return 2 * AXIS - x


def switch_cell(layout):
    """Mp1, Mp2 and Mp3 of one stage. Origin at the bottom left of the Mp1/Mp2 strip."""
    cell = Canvas(layout, "switch")
    main = mos(cell, "p", 0, 0, 8000, 250, ["OUT", "x", "dump"])
    dummy = mos(cell, "p", 0, -1530, 4000, 250, ["OUT", "OUT"])

    # gates: CHARGE on the left, CHARGE_B on the right
    charge_b = main["gates"][0]
    cell.box("poly", charge_b.right, charge_b.bottom, 8535, charge_b.top)
    poly_contact(cell, 8400, charge_b.center().y)
    for gate in (main["gates"][1], dummy["gates"][0]):
        cell.box("poly", -535, gate.bottom, gate.left, gate.top)
        poly_contact(cell, -400, gate.center().y)
    cell.box("met1", -545, dummy["gates"][0].center().y - 145, -255, main["gates"][1].center().y + 145)

    # OUT joins the dummy's two sides and leaves downwards
    cell.box("met1", 1750, dummy["sd"][0].bottom, 2250, main["sd"][0].top)

    # x rises on metal 3, dump falls on metal 2
    cell.stack(6000, main["sd"][1].center().y, "met1", "met3")
    cell.stack(7000, main["sd"][2].center().y, "met1", "met2")
    return cell


def stage_cell(layout, switch):
    """One charging stage below the x-channel: switch, reset, dump sink and their drops. Drawn for stage 1."""
    cell = Canvas(layout, "charge_stage")
    origin, out_x, dump_x = STAGE, OUT_X, DUMP_X
    cell.place(switch, db.Trans(origin, SWITCH_ROW))

    # reset: OUT to VSSA
    reset = mos(cell, "n", out_x - 145, -39000, 420, 500, ["OUT", "VSSA"], vertical=False)
    gate = reset["gates"][0]
    cell.box("poly", gate.left, gate.top, gate.right, -37835)
    cell.box("poly", gate.left, -38165, origin + 3135, -37835)
    poly_contact(cell, origin + 3000, -38000)
    drop(cell, origin + 3000, -38000, CONTROL[5])
    cell.box("met1", reset["sd"][1].left, RAIL_VSSA[1], reset["sd"][1].right, reset["sd"][1].top)

    # OUT: down from the switch, through the reset, up to metal 4 below it
    cell.box("met1", out_x - 250, -39750, out_x + 250, SWITCH_ROW - 1300)
    cell.stack(out_x, -39500, "met1", "met4")

    # dump sink: four fingers of 5 um, VSSA outside
    sink = mos(cell, "n", origin + 3700, -43000, 5000, 4000, ["VSSA", "dump", "VSSA", "dump", "VSSA"], vertical=False)
    comb(cell, sink["gates"])
    poly_contact(cell, origin + 12000, CONTROL[6])
    cell.stack(origin + 12000, CONTROL[6], "met1", "met3")
    for metal in sink["sd"][0::2]:
        cell.box("met1", metal.left, RAIL_VSSA[1], metal.right, metal.top)
    for metal in sink["sd"][1::2]:
        cell.stack(metal.center().x, -40500, "met1", "met2")
    cell.wire("met2", dump_x, -40500, sink["sd"][3].center().x, -40500, 400)
    cell.wire("met2", dump_x, -40500, dump_x, SWITCH_ROW + 1395, 400)

    # gate drops to the control lines
    drop(cell, origin - 400, SWITCH_ROW - 1115, CONTROL[1])
    drop(cell, origin + 8400, SWITCH_ROW + 415, CONTROL[0])
    return cell


def comb(cell, gates, top=-37400):
    """Join vertical gates with a poly bar above the diffusion, 400 tall so that a contact fits inside."""
    for gate in gates:
        cell.box("poly", gate.left, gate.top, gate.right, top - 400)
    cell.box("poly", gates[0].left, top - 400, gates[-1].right, top)


def drop(cell, x, y, line):
    """From a metal 1 pad at (x, y) down or up on metal 2 to a metal 3 control line."""
    cell.stack(x, y, "met1", "met2")
    cell.wire("met2", x, y, x, line, 400)
    cell.stack(x, line, "met2", "met3")


def reference_cell(layout, switch):
    """The reference stage: the same switch, four reset units and a two-unit sink."""
    cell = Canvas(layout, "reference_stage")
    origin, out_x, dump_x = REF_OUT - 2000, REF_OUT, REF_OUT + 5000
    cell.place(switch, db.Trans(origin, SWITCH_ROW))

    # resets: OUT, VSSA, OUT, VSSA, OUT
    resets = mos(cell, "n", out_x - 145, -39000, 420, 500, ["OUT", "VSSA", "OUT", "VSSA", "OUT"], vertical=False)
    comb(cell, resets["gates"], top=-37700)
    pad = poly_contact(cell, resets["gates"][1].right + 230, -37900)
    drop(cell, pad.center().x, pad.center().y, CONTROL[4])
    for metal in resets["sd"][1::2]:
        cell.box("met1", metal.left, RAIL_VSSA[1], metal.right, metal.top)
    for metal in resets["sd"][0::2]:
        cell.stack(metal.center().x, metal.center().y, "met1", "met2")
    cell.wire("met2", out_x, resets["sd"][0].center().y, resets["sd"][4].center().x, resets["sd"][0].center().y, 400)
    cell.box("met1", out_x - 250, -39750, out_x + 250, SWITCH_ROW - 1300)
    cell.stack(out_x, -39500, "met1", "met4")

    # sink: dump, VSSA
    sink = mos(cell, "n", origin + 6500, -40000, 2000, 4000, ["dump", "VSSA"], vertical=False)
    gate = sink["gates"][0]
    cell.box("poly", gate.left, gate.top, gate.right, -37385)
    poly_contact(cell, gate.center().x, -37550)
    cell.stack(gate.center().x, -37550, "met1", "met3")
    cell.box("met3", gate.center().x - 250, -37550, gate.center().x + 250, CONTROL[6])
    cell.box("met1", sink["sd"][1].left, RAIL_VSSA[1], sink["sd"][1].right, sink["sd"][1].top)
    cell.stack(sink["sd"][0].center().x, -39000, "met1", "met2")
    cell.wire("met2", dump_x, -39000, sink["sd"][0].center().x, -39000, 400)
    cell.wire("met2", dump_x, -39000, dump_x, SWITCH_ROW + 1395, 400)

    drop(cell, origin - 400, SWITCH_ROW - 1115, CONTROL[3])
    drop(cell, origin + 8400, SWITCH_ROW + 415, CONTROL[2])
    return cell


def resistors(top):
    """The cascode-gate chain, four 155 um bars from VDDA (bottom bar, left) to r4 (top bar, left)."""
    left = AXIS - 79580
    heads = [resistor(top, left, bottom, 350, 155000) for bottom in BARS]
    right = left + 159160
    top.box("rpm", left - 200, BARS[3] - 460, right + 200, BARS[0] + 810)
    top.box("psdm", left - 110, BARS[3] - 110, right + 110, BARS[0] + 460)
    top.box("npc", left - 95, BARS[3] - 95, right + 95, BARS[0] + 445)
    for upper, lower, end in ((0, 1, 1), (2, 3, 1), (1, 2, 0)):
        head = heads[upper][end]
        top.box("li", head.left, heads[lower][end].bottom, head.right, head.top)
    for bar in (0, 3):
        head = heads[bar][0]
        top.via("li", head.left, head.bottom, head.right, head.top)
    top.box("met1", left + 200, RAIL_VDDA[1] - 100, left + 1960, heads[3][0].top)
    top.stack(R4_X, heads[0][0].center().y, "met1", "met4")
    top.wire("met4", R4_X, heads[0][0].center().y, R4_X, A_TRACKS[2], 500)
    return left, right


def rows(top):
    """Source and cascode rows, their dummies and bias gates, and the links down to the tracks."""
    spans = {}
    sources, cascodes = [], []
    for index, kind in enumerate(COLUMNS):
        x = column_x(index)
        sources.append(mos(top, "p", x - 1500, SOURCE_ROW, 3000, 13000, [kind, "VDDA"]))
        cascodes.append(mos(top, "p", x - 2000, CASCODE_ROW, 4000, 500, [kind, kind]))
        top.box("met1", x - 500, sources[-1]["sd"][1].bottom, x + 500, RAIL_VDDA[0])
    top.box("poly", 3000, SOURCE_ROW + 290, column_x(28) - 3000, SOURCE_ROW + 13290)
    top.box("poly", 2500, CASCODE_ROW + 290, column_x(28) - 2500, CASCODE_ROW + 790)

    # dummies: gate, drain and source on the VDDA spines
    for index, spine in ((0, -SPINE), (28, column_x(28) + SPINE)):
        side = -1 if index == 0 else 1
        for unit, gate_y in ((sources[index], SOURCE_ROW + 6790), (cascodes[index], CASCODE_ROW + 540)):
            gate = unit["gates"][0]
            top.box("poly", spine - side * 135, gate.bottom, gate.left if side < 0 else gate.right, gate.top)
            poly_contact(top, spine, gate_y)
            for metal in unit["sd"]:
                top.box("met1", spine - side * 145, metal.bottom, metal.left if side < 0 else metal.right, metal.top)
        top.box("met1", spine - 145, NWELL_BOTTOM + 120, spine + 145, RAIL_VDDA[0])

    # bias gates: vbp from the source bar, vbc from the cascode bar to column 1's drain
    poly_contact(top, 7500, -13000)
    top.stack(7500, -13000, "met1", "met2")
    top.wire("met2", 7500, -13000, VBP_X, -13000, 400)
    top.stack(VBP_X, -13000, "met2", "met4")
    poly_contact(top, 7500, CASCODE_ROW + 540)
    drain = cascodes[1]["sd"][0]
    top.box("met1", 7355, drain.bottom, 7645, CASCODE_ROW + 540)
    top.box("met1", drain.right - 100, drain.bottom, 7645, drain.top)

    # links between the rows and down to the x-channel
    a_track = {"1": 0, "2": 1, "a": 2}
    x_track = {"1": 0, "2": 1, "a": 2, "t": 0, "n": 0}
    for index, kind in enumerate(COLUMNS[1:-1], start=1):
        x = column_x(index)
        drain, source, cascode_drain = sources[index]["sd"][0], cascodes[index]["sd"][1], cascodes[index]["sd"][0]
        if kind == "t":
            top.box("met1", x - 300, A_TRACKS[0] - 200, x + 300, drain.top)
            top.box("met1", x - 300, source.bottom, x + 300, A_TRACKS[2] + 200)
            for track, end in ((A_TRACKS[0], START_X), (A_TRACKS[2], R4_X)):
                top.stack(x, track, "met1", "met2")
                top.wire("met2", x, track, end, track, 400)
                top.stack(end, track, "met2", "met4")
        else:
            top.box("met1", x - 300, source.bottom, x + 300, drain.top)
            if kind in a_track:
                top.stack(x, A_TRACKS[a_track[kind]], "met1", "met2")
                spans.setdefault(("a", kind), []).append(x)
        if kind == "R":
            top.box("met1", x - 300, JOG - 150, x + 300, cascode_drain.top)
            top.box("met1", REF_OUT + 3750, JOG - 150, x + 300, JOG + 150)
            top.stack(REF_OUT + 4000, JOG, "met1", "met3")
            continue
        track = X_TRACKS[x_track[kind]]
        top.box("met1", x - 300, track - 200, x + 300, cascode_drain.top)
        top.stack(x, track, "met1", "met2")
        spans.setdefault(("x", kind), []).append(x)
    for (channel, kind), xs in spans.items():
        tracks = A_TRACKS if channel == "a" else X_TRACKS
        track = tracks[(a_track if channel == "a" else x_track)[kind]]
        top.wire("met2", min(xs), track, max(xs), track, 400)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ramp_core")
    left, right = resistors(top)

    # supplies and wells
    top.box("met1", left, RAIL_VDDA[0], right, RAIL_VDDA[1])
    tap(top, "n", -2000, -5460, column_x(28) + 2000, -4950)
    top.box("nwell", -2180, NWELL_BOTTOM, column_x(28) + 2180, -4700)
    well = tap(top, "n", -2000, NWELL_BOTTOM + 180, column_x(28) + 2000, NWELL_BOTTOM + 690, metal=False)
    for x, spine in ((-1700, -SPINE), (column_x(28) + 1700, column_x(28) + SPINE)):
        top.stack(x, well.center().y, "li", "met1")
        top.box("met1", min(x, spine) - 145, well.bottom - 60, max(x, spine) + 145, well.top + 60)
    top.box("met1", left, RAIL_VSSA[0], right, RAIL_VSSA[1])
    tap(top, "p", -2000, -44300, column_x(28) + 2000, -43790)

    rows(top)

    # stages
    switch = switch_cell(layout)
    stage = stage_cell(layout, switch)
    top.place(stage, db.Trans(0, 0))
    top.place(stage, db.Trans(db.Trans.M90, 2 * AXIS, 0))
    top.place(reference_cell(layout, switch), db.Trans(0, 0))
    for riser, track in ((RISER_X, X_TRACKS[0]), (mirrored(RISER_X), X_TRACKS[1])):
        top.wire("met3", riser, SWITCH_ROW + 770, riser, track, 500)
        top.stack(riser, track, "met2", "met3")
    top.wire("met3", REF_OUT + 4000, SWITCH_ROW + 770, REF_OUT + 4000, JOG, 500)

    control_lines(top, left, right)
    bias_devices(top)
    array(top)
    decoupling(top)
    labels(top, left, right)
    layout.write(path)


def control_lines(top, left, right):
    """Metal 3 lines from the edges: each stage's from its own side, the reference's and VBN across."""
    for track, x in ((0, STAGE + 8400), (1, STAGE - 400), (5, STAGE + 3000)):
        top.wire("met3", left + 200, CONTROL[track], x, CONTROL[track], 400)
        top.wire("met3", mirrored(x), CONTROL[track], right - 200, CONTROL[track], 400)
    for track in (2, 3, 4):
        top.wire("met3", left + 200, CONTROL[track], right - 200, CONTROL[track], 400)
    top.wire("met3", left + 200, CONTROL[6], VBN_X, CONTROL[6], 400)


def bias_devices(top):
    """IbiasN diodes and the start branch, the input strap, and the margin verticals on metal 4."""
    # start branch and vbc pull-down: vbc, VSSA, start with start on both gates
    pair = mos(top, "n", 1000, -41000, 1000, 4000, ["vbc", "VSSA", "start"], vertical=False)
    comb(top, pair["gates"], top=-39000)
    poly_contact(top, pair["sd"][1].center().x, -39200)
    start = pair["sd"][2]
    top.box("met1", pair["sd"][1].center().x, -39345, start.right, -39055)
    top.box("met1", start.left, start.top, start.right, -39055)
    top.box("met1", pair["sd"][1].left, RAIL_VSSA[1], pair["sd"][1].right, pair["sd"][1].top)
    top.stack(pair["sd"][1].center().x, -39200, "met1", "met4")
    top.path("met4", [(START_X, A_TRACKS[0]), (START_X, -39200), (pair["sd"][1].center().x, -39200)], 500)
    vbc = pair["sd"][0]
    top.stack(vbc.center().x, -40500, "met1", "met4")
    top.path("met4", [(VBC_X, X_TRACKS[0]), (VBC_X, -40500), (vbc.center().x, -40500)], 500)

    # IbiasN reference: VSSA, vbn
    diode = mos(top, "n", 133000, -41000, 1000, 4000, ["VSSA", "vbn"], vertical=False)
    gate = diode["gates"][0]
    top.box("poly", gate.left, gate.top, gate.right, -39035)
    poly_contact(top, gate.center().x, -39200)
    vbn = diode["sd"][1]
    top.box("met1", gate.center().x, -39345, vbn.right, -39055)
    top.box("met1", vbn.left, vbn.top, vbn.right, -39055)
    top.box("met1", diode["sd"][0].left, RAIL_VSSA[1], diode["sd"][0].right, diode["sd"][0].top)
    top.stack(vbn.center().x, -39200, "met1", "met4")
    top.path("met4", [(VBN_X, X_TRACKS[0]), (VBN_X, -39200), (vbn.center().x, -39200)], 500)
    top.stack(VBN_X, CONTROL[6], "met3", "met4")
    top.wire("met2", column_x(27), X_TRACKS[0], VBN_X, X_TRACKS[0], 400)
    top.stack(VBN_X, X_TRACKS[0], "met2", "met4")

    # vbc from column 1's drain
    top.wire("met2", column_x(1), X_TRACKS[0], VBC_X, X_TRACKS[0], 400)
    top.stack(VBC_X, X_TRACKS[0], "met2", "met4")

    # input strap IREF to vbp, and IREF from the bias cascodes
    strap = resistor(top, -9000, -30865, 5730, RIN_LENGTH)
    length = RIN_LENGTH + 4160
    top.box("rpm", -9200, -31065, -9000 + length + 200, -24935)
    top.box("psdm", -9110, -30975, -9000 + length + 110, -25025)
    top.box("npc", -9095, -30960, -9000 + length + 95, -25040)
    for head in strap:
        top.via("li", head.left, head.bottom, head.right, head.top)
    top.stack(VBP_X, -28000, "met1", "met4")
    iref_x = strap[1].center().x
    top.stack(iref_x, -28000, "met1", "met2")
    top.path("met2", [(column_x(6), X_TRACKS[2]), (iref_x, X_TRACKS[2]), (iref_x, -28000)], 400)

    # VDDA down the margin to the decoupling's bottom plates
    top.stack(VDDA_X, -5200, "met1", "met4")


def array(top):
    """The 4 x 4 common-centroid array, its straps and the trim capacitor; also the VO and VREF runs above it."""
    # D R R D / R 1 2 R / R 2 1 R / D R R D, row 0 at the top
    plates = [[mim(top, ARRAY_LEFT + c * (UNIT + GAP), ARRAY_TOP - r * (UNIT + GAP) - UNIT, UNIT, UNIT)
               for c in range(4)] for r in range(4)]
    row = [ARRAY_TOP - r * (UNIT + GAP) - UNIT // 2 for r in range(4)]
    col = [ARRAY_LEFT + c * (UNIT + GAP) + UNIT // 2 for c in range(4)]
    between = [ARRAY_LEFT + c * (UNIT + GAP) - GAP // 2 for c in range(1, 4)]     # channel centres
    level = [ARRAY_TOP - r * (UNIT + GAP) + GAP // 2 for r in range(1, 4)]
    trim_left = ARRAY_LEFT + 4 * UNIT + 3 * GAP + 2000
    trim = mim(top, trim_left, level[1] - TRIM_SIDE // 2, TRIM_SIDE, TRIM_SIDE)
    sheet = top.box("met3", ARRAY_LEFT - 2000, ARRAY_TOP - 4 * UNIT - 3 * GAP - 2000,
                    max(trim_left + TRIM_SIDE, ARRAY_LEFT + 4 * UNIT + 3 * GAP) + 2000, ARRAY_TOP + 2000)

    # C1 left and C2 right in the centre channel; C1 crosses C2's run on metal 5
    c1, c2, pad, lower = AXIS - 860, AXIS + 860, AXIS - 200, AXIS + 350
    bridge = (level[1] + BRIDGE // 2, level[1] - BRIDGE // 2)
    top.wire("met4", c1, STAGE_RUN, c1, bridge[0], 500)
    top.wire("met4", c1, row[1], plates[1][1].right, row[1], 500)
    top.wire("met4", lower, bridge[1], lower, row[2], 500)
    top.wire("met4", lower, row[2], plates[2][2].left, row[2], 500)
    metal5_bridge(top, pad, bridge[0], pad, bridge[1])
    top.wire("met4", c2, STAGE_RUN, c2, row[1], 500)
    top.wire("met4", c2, row[1], plates[1][2].left, row[1], 500)
    top.path("met4", [(col[2], plates[1][2].bottom), (col[2], level[1]), (col[1], level[1]), (col[1], plates[2][1].top)], 500)

    # VSSA shields wherever a C1 plate or strap faces C2, each tied down to the bottom plate at its first end
    for (x1, y1), (x2, y2) in (((AXIS, bridge[0] + 1140), (AXIS, STAGE_RUN)),
                               ((AXIS - 860, bridge[1] - 1140), (AXIS - 860, plates[2][1].bottom)),
                               ((plates[1][1].left, level[1] + 800), (plates[1][1].right, level[1] + 800)),
                               ((plates[2][2].right, level[1] - 800), (plates[2][2].left, level[1] - 800))):
        top.wire("met4", x1, y1, x2, y2, 500)
        top.stack(x1, y1, "met3", "met4")

    # CREF: a U through the outer channels, open at the top
    top.path("met4", [(between[0], REF_HOP[1]), (between[0], level[2]), (between[2], level[2]), (between[2], REF_HOP[1])], 500)
    for r, c, x in ((0, 1, between[0]), (1, 0, between[0]), (2, 0, between[0]), (0, 2, between[2]), (1, 3, between[2]), (2, 3, between[2])):
        plate = plates[r][c]
        top.wire("met4", x, row[r], plate.left if plate.left > x else plate.right, row[r], 500)
    for c in (1, 2):
        top.wire("met4", col[c], level[2], col[c], plates[3][c].top, 500)
    top.wire("met4", between[2], level[1], trim.left, level[1], 500)

    # dummies: top plate to the bottom plate outside the array
    for r, c in ((0, 0), (0, 3), (3, 0), (3, 3)):
        plate = plates[r][c]
        x = ARRAY_LEFT - 1000 if c == 0 else ARRAY_LEFT + 4 * UNIT + 3 * GAP + 1000
        top.wire("met4", x, row[r], plate.left if c == 0 else plate.right, row[r], 500)
        top.stack(x, row[r], "met3", "met4")

    # runs from the stages down to the array; VREF passes under each on metal 3, the right end as a stub
    dummy_bridge = mirrored(OUT_X) - 17000
    top.path("met4", [(OUT_X, -39500), (OUT_X, STAGE_RUN), (c1, STAGE_RUN)], 500)
    top.path("met4", [(mirrored(OUT_X), -39500), (mirrored(OUT_X), STAGE_RUN), (dummy_bridge + BRIDGE, STAGE_RUN)], 500)
    top.wire("met4", dummy_bridge, STAGE_RUN, c2, STAGE_RUN, 500)
    metal5_bridge(top, dummy_bridge, STAGE_RUN, dummy_bridge + BRIDGE, STAGE_RUN)
    top.wire("met4", REF_OUT, -39500, REF_OUT, REF_HOP[0], 500)
    for x in (between[0], between[2]):
        top.stack(x, REF_HOP[0], "met3", "met4")
        top.wire("met3", x, REF_HOP[0], x, REF_HOP[1], 500)
        top.stack(x, REF_HOP[1], "met3", "met4")

    # bottom plates to VSSA
    for x in (ARRAY_LEFT - 1400, sheet.right - 1400):
        top.wire("met3", x, sheet.top, x, RAIL_VSSA[0] + 500, 800)
        top.stack(x, RAIL_VSSA[0] + 550, "met1", "met3")


def metal5_bridge(top, x1, y1, x2, y2):
    """Metal 4 to metal 5 at two points, joined on metal 5."""
    for x, y in ((x1, y1), (x2, y2)):
        top.stack(x, y, "met4", "met5")
    top.box("met5", min(x1, x2) - 800, min(y1, y2) - 800, max(x1, x2) + 800, max(y1, y2) + 800)


def decoupling(top):
    """vbp and vbc to VDDA, left of the array."""
    right = ARRAY_LEFT - 2000 - 1500 - 200
    vbc = mim(top, right - DECAP_SIDE, ARRAY_TOP - DECAP_SIDE, DECAP_SIDE, DECAP_SIDE)
    vbp = mim(top, right - 2 * DECAP_SIDE - 2000, ARRAY_TOP - DECAP_SIDE, DECAP_SIDE, DECAP_SIDE)
    plate_left = right - 2 * DECAP_SIDE - 2000 - 3000
    top.box("met3", plate_left, ARRAY_TOP - DECAP_SIDE - 200, right + 200, ARRAY_TOP + 200)
    top.path("met4", [(VBP_X, -13000), (VBP_X, vbp.center().y), (vbp.left + 100, vbp.center().y)], 500)
    top.path("met4", [(VBC_X, -40500), (VBC_X, ARRAY_TOP + 1000), (vbc.center().x, ARRAY_TOP + 1000), (vbc.center().x, vbc.top - 100)], 500)
    y = ARRAY_TOP - DECAP_SIDE + 2000
    top.path("met4", [(VDDA_X, -5200), (VDDA_X, y), (plate_left + 1000, y)], 500)
    top.stack(plate_left + 1000, y, "met3", "met4")


def labels(top, left, right):
    for name, track in (("CHARGE1_B", 0), ("CHARGE1", 1), ("CHARGE_REF_B", 2), ("CHARGE_REF", 3), ("RESET_REF", 4),
                        ("RESET1", 5), ("VBN", 6)):
        top.label("met3", name, left + 400, CONTROL[track])
    for name, track in (("CHARGE2_B", 0), ("CHARGE2", 1), ("RESET2", 5)):
        top.label("met3", name, right - 400, CONTROL[track])
    top.label("met1", "VDDA", left + 400, (RAIL_VDDA[0] + RAIL_VDDA[1]) // 2)
    top.label("met1", "VSSA", left + 400, (RAIL_VSSA[0] + RAIL_VSSA[1]) // 2)
    top.label("met2", "IREF", -3000, X_TRACKS[2])
    top.label("met4", "VO1", OUT_X + 4000, STAGE_RUN)
    top.label("met4", "VO2", mirrored(OUT_X) - 4000, STAGE_RUN)
    top.label("met4", "VREF", REF_OUT, -42000)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    draw(parser.parse_args().gds)
