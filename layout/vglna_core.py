# ==============================================================================
# vglna_core.py    Layout of the drawn LNA core
# ==============================================================================

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "gds" / "vglna_core.gds"

# ------------------------------------------------------------------------------
# Layers and rule values (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "poly_res": (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "rpm":      (86, 20),
    "lvtn":     (125, 44),
    "boundary": (235, 4),
}
LABEL_PURPOSE = 5

CONTACTED   = 0.28    # strip between gates: 2 x 0.055 licon.11 + 0.17 licon
DIFF_END    = 0.265   # outer strip: 0.055 + 0.17 + 0.04 licon.5
HEAD_DROP   = 0.48    # second row of gate heads, below the first
TAP_WIDTH   = 0.41    # 0.17 licon with 0.12 licon.7 on both sides

METALS = ["met1", "met2", "met3", "met4"]
VIAS   = {"met1": ("via", 0.15, 0.17), "met2": ("via2", 0.2, 0.2), "met3": ("via3", 0.2, 0.2)}


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def nm(value):
    return int(round(value * 1000))


def rect(cell, layer, *corners):
    """A box given as one DBox or as left, bottom, right, top."""
    box = corners[0] if len(corners) == 1 else db.DBox(*corners)
    shape = box.to_itype(cell.layout().dbu)
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape.to_dtype(cell.layout().dbu)


def cuts(cell, layer, left, bottom, right, top, size, space):
    """Fill a box with as many square cuts as fit, centred on the 5 nm grid."""
    pitch, size = nm(size + space), nm(size)
    spans = []
    for low, high in ((nm(left), nm(right)), (nm(bottom), nm(top))):
        count = (high - low - size) // pitch + 1
        if count < 1:
            raise ValueError(f"no {layer} cut fits between {low / 1000} and {high / 1000}")
        offset = (high - low - size - (count - 1) * pitch) // 10 * 5
        spans.append([low + offset + step * pitch for step in range(count)])
    shapes = cell.shapes(cell.layout().layer(*LAYERS[layer]))
    for x in spans[0]:
        for y in spans[1]:
            shapes.insert(db.DBox(x, y, x + size, y + size) * 0.001)
    return len(spans[0]) * len(spans[1])


def label(cell, layer, text, box):
    number, _ = LAYERS[layer]
    cell.shapes(cell.layout().layer(number, LABEL_PURPOSE)).insert(db.DText(text, box.center().x, box.center().y))


def stack(cell, box, low, high):
    """Metals low to high over one box, joined by via arrays 0.09 inside its edges."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, box)
    for metal in METALS[first:last]:
        cut, size, space = VIAS[metal]
        cuts(cell, cut, box.left + 0.09, box.bottom + 0.09, box.right - 0.09, box.top - 0.09, size, space)
    return box


def flipped(cell, top, draw):
    """Run draw on a scratch cell, place that upside down with its y = 0 at top, and map what draw returned."""
    layout = cell.layout()
    scratch = layout.create_cell(f"{cell.name}_flip{layout.cells()}")
    result = draw(scratch)
    flip = db.DTrans(db.DTrans.M0, db.DVector(0, top))
    cell.insert(db.DCellInstArray(scratch.cell_index(), flip))

    def mapped(item):
        if isinstance(item, db.DBox):
            return flip * item
        if isinstance(item, list):
            return [mapped(value) for value in item]
        return {key: mapped(value) for key, value in item.items()}

    return mapped(result)


# ------------------------------------------------------------------------------
# NMOS finger row
# ------------------------------------------------------------------------------

def nfet_row(cell, x, y, width, fingers, model="sky130_fd_pr__nfet_01v8", dummies=False, length=0.15, ties=()):
    """Fingers in x with shared strips, gate heads below. Origin is the diffusion's lower left.

    Finger i lies between strips[i] and strips[i + 1]. A dummy's gate is tied to its outer strip,
    and ties lists further (gate, strip) pairs joined on li.
    """
    gates = fingers + 2 * dummies
    pitch = length + CONTACTED
    right = x + 2 * DIFF_END + (gates - 1) * pitch + length
    top = y + width

    rect(cell, "diff", x, y, right, top)
    rect(cell, "nsdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if model.endswith("_lvt"):
        rect(cell, "lvtn", x + DIFF_END - 0.18, y - 0.18, right - DIFF_END + 0.18, top + 0.18)

    # source and drain strips
    strips = []
    for index in range(gates + 1):
        left = x + 0.04 + index * pitch
        rect(cell, "li", left, y + 0.06, left + 0.17, top - 0.06)
        cuts(cell, "licon", left, y + 0.14, left + 0.17, top - 0.14, 0.17, 0.17)
        cuts(cell, "mcon", left, y + 0.09, left + 0.17, top - 0.09, 0.17, 0.19)
        strips.append(rect(cell, "met1", left - 0.045, y + 0.03, left + 0.215, top - 0.03))

    # Heads alternate between two rows, because a contacted head is wider than the pitch allows side by side.
    heads = []
    for index in range(gates):
        left = x + DIFF_END + index * pitch
        centre = left + length / 2
        cut_top = y - 0.19 - (index % 2) * HEAD_DROP
        rect(cell, "poly", left, cut_top - 0.25, left + length, top + 0.13)
        rect(cell, "poly", centre - 0.135, cut_top - 0.25, centre + 0.135, cut_top + 0.08)
        rect(cell, "licon", centre - 0.085, cut_top - 0.17, centre + 0.085, cut_top)
        rect(cell, "li", centre - 0.085, cut_top - 0.27, centre + 0.085, cut_top + 0.08)
        rect(cell, "mcon", centre - 0.085, cut_top - 0.17, centre + 0.085, cut_top)
        heads.append(rect(cell, "met1", centre - 0.13, cut_top - 0.31, centre + 0.13, cut_top + 0.06))

    lowest_cut = y - 0.19 - min(gates - 1, 1) * HEAD_DROP - 0.17
    first, last = x + DIFF_END + length / 2, x + DIFF_END + (gates - 1) * pitch + length / 2
    rect(cell, "npc", first - 0.185, lowest_cut - 0.1, last + 0.185, y - 0.09)

    # gate to strip on li
    if dummies:
        ties = [(0, 0), (gates - 1, gates)] + list(ties)
    for gate, strip in ties:
        cut_top = y - 0.19 - (gate % 2) * HEAD_DROP
        strip_left = x + 0.04 + strip * pitch
        head_left = x + DIFF_END + gate * pitch + length / 2 - 0.085
        rect(cell, "li", strip_left, cut_top - 0.27, strip_left + 0.17, y + 0.06)
        rect(cell, "li", min(strip_left, head_left), cut_top - 0.27, max(strip_left, head_left) + 0.17, cut_top + 0.08)

    outer = []
    if dummies:
        outer = [strips.pop(0), strips.pop()]
        heads = heads[1:-1]

    extent = db.DBox(x - 0.125, lowest_cut - 0.14, right + 0.125, top + (0.18 if model.endswith("_lvt") else 0.13))
    return {"box": extent, "strips": strips, "gates": heads, "outer": outer}


def strap(cell, pads, bottom, top):
    """A met2 bar from bottom to top across the given met1 pads, with a via column on each."""
    for pad in pads:
        cuts(cell, "via", pad.left + 0.055, max(pad.bottom, bottom) + 0.085,
             pad.right - 0.055, min(pad.top, top) - 0.085, 0.15, 0.17)
    return rect(cell, "met2", min(pad.left for pad in pads), bottom, max(pad.right for pad in pads), top)


# ------------------------------------------------------------------------------
# Substrate taps
# ------------------------------------------------------------------------------

def tap_strip(cell, x, y, length, vertical=False):
    """A p+ tap to VSS, TAP_WIDTH across. Origin is the tap's lower left."""

    def draw(layer, start, low, end, high, size=0, space=0):
        box = (x + low, y + start, x + high, y + end) if vertical else (x + start, y + low, x + end, y + high)
        return cuts(cell, layer, *box, size, space) if size else rect(cell, layer, *box)

    tap = draw("tap", 0, 0, length, TAP_WIDTH)
    draw("psdm", -0.125, -0.125, length + 0.125, TAP_WIDTH + 0.125)
    draw("licon", 0.12, 0.12, length - 0.12, TAP_WIDTH - 0.12, 0.17, 0.17)
    draw("li", 0.04, 0.12, length - 0.04, TAP_WIDTH - 0.12)
    draw("mcon", 0.1, 0.12, length - 0.1, TAP_WIDTH - 0.12, 0.17, 0.19)
    metal = draw("met1", 0.04, 0.06, length - 0.04, TAP_WIDTH - 0.06)
    return {"box": tap.enlarged(0.125, 0.125), "met1": metal}


def tap_ring(cell, inner):
    """A closed p+ tap ring around the box inner, with li and met1 rings on it."""
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)

    def ring(layer, inset):
        dbu = cell.layout().dbu
        region = db.Region(outer.enlarged(-inset, -inset).to_itype(dbu))
        region -= db.Region(inner.enlarged(inset, inset).to_itype(dbu))
        cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(region)

    ring("tap", 0)
    ring("psdm", -0.125)
    ring("li", 0.12)
    ring("met1", 0.06)

    # Cuts stay out of the corners, where li would enclose them on two adjacent sides only (li.5).
    clear = TAP_WIDTH + 0.09
    for layer, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
        for bottom in (outer.bottom, inner.top):
            cuts(cell, layer, outer.left + clear, bottom + 0.12, outer.right - clear, bottom + TAP_WIDTH - 0.12, size, space)
        for left in (outer.left, inner.right):
            cuts(cell, layer, left + 0.12, outer.bottom + clear, left + TAP_WIDTH - 0.12, outer.top - clear, size, space)
    return {"box": outer.enlarged(0.125, 0.125),
            "met1": db.DBox(outer.left + 0.06, outer.bottom + 0.06, outer.right - 0.06, outer.bottom + TAP_WIDTH - 0.06)}


# ------------------------------------------------------------------------------
# MIM capacitor and poly resistor
# ------------------------------------------------------------------------------

def mim(cell, x, y, width, length, margin=0.2, via_pitch=0.4):
    """cap_mim_m3_1: bottom plate met3, top plate met4 through via3. Origin is capm's lower left."""
    rect(cell, "capm", x, y, x + width, y + length)
    bottom = rect(cell, "met3", x - margin, y - margin, x + width + margin, y + length + margin)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, via_pitch - 0.2)
    return {"box": bottom, "bottom": bottom, "top": top}


def res_high_po(cell, x, y, length=20.0, width=0.69):
    """res_high_po, straight in y, with 2 um head contacts. Origin is the poly's lower left."""
    head = 2.08
    top = y + length + 2 * head
    rect(cell, "poly", x, y, x + width, top)
    rect(cell, "poly_res", x, y + head, x + width, top - head)
    rect(cell, "rpm", x - 0.29, y - 0.2, x + width + 0.29, top + 0.2)
    rect(cell, "psdm", x - 0.11, y - 0.11, x + width + 0.11, top + 0.11)
    rect(cell, "npc", x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)

    # Resistor heads take one 0.19 x 2.0 licon each (licon.1b/c).
    ends = []
    for low in (y, top - head - 0.08):
        middle = x + width / 2
        rect(cell, "licon", middle - 0.095, low + 0.08, middle + 0.095, low + 2.08)
        rect(cell, "li", x, low, x + width, low + 2.16)
        cuts(cell, "mcon", x + 0.08, low + 0.09, x + width - 0.08, low + 2.07, 0.17, 0.19)
        ends.append(rect(cell, "met1", x + 0.05, low + 0.03, x + width - 0.05, low + 2.13))
    return {"box": db.DBox(x - 0.29, y - 0.2, x + width + 0.29, top + 0.2), "ends": ends}


# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# The gate lines run along the top edge. Under them at the right, the cascode
# row stands on the input row inside one tap ring, with C_P and the gate MIM
# array to its left and Cin, CGS and CB1 along the bottom. The secondary's
# damping sits at the OUTS end of the cascode row, RSN outside the ring and
# CSN over the row's right half.

WIDTH, HEIGHT = 146.0, 90.0

LINES      = ["GB3", "GB2", "GB1", "GB0", "GM2"]      # bottom to top
LINE_WIDTH = 0.6
LINE_PITCH = 1.0
LINE_TOP   = HEIGHT - 1.0

# Bit of each steering finger outward from M2, the same on both sides.
SIDE_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]

MIM_SIZE   = 12.0
MIM_PITCH  = 13.0
ARRAY_LEFT = 0.6
COLUMNS    = ["GB3", "GB3", "GB3", "GB3", "GB2", "GB2", "GB1", ["GM2", "GM2", "GB0", "GB0"]]

M1_WIDTH   = 4.0
CAS_WIDTH  = 24.0
CAS_LENGTH = 0.2
ROW_GAP    = 1.0      # input row top to cascode row bottom
RING_GAP   = 0.5      # diffusion to tap ring
MB1_GAP    = 0.7      # keeps nsdm.2 between MB1 and the input row

CP_SIZE    = 16.2
CIN_SIZE   = 40.0
CGS_SIZE   = 7.0
CB1_SIZE   = 30.0
RG_LENGTH  = 20.0
RSN_LENGTH = 1.0
CSN_SIZE   = 10.0

# Every met3 off a MIM's own bottom plate keeps 1.34 from its capm (Magic capm.11),
# and two bottom plates keep 1.2 beyond 0.14 around their capm (capm.2b).
MIM_CLEAR  = 1.4


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("vglna_core")

    lines_bottom = LINE_TOP - (len(LINES) - 1) * LINE_PITCH - LINE_WIDTH
    cascode_top = lines_bottom - 1.3    # far gate heads end 0.98 above the diffusion
    cascode_bottom = cascode_top - CAS_WIDTH
    m1_top = cascode_bottom - ROW_GAP
    m1_bottom = m1_top - M1_WIDTH

    array_top = lines_bottom - MIM_CLEAR
    array_right = ARRAY_LEFT + (len(COLUMNS) - 1) * MIM_PITCH + MIM_SIZE
    array_bottom = array_top - 3 * MIM_PITCH - MIM_SIZE

    # ---- C_P ----
    cp_left = array_right + 1.6
    cp = mim(core, cp_left, HEIGHT - 0.7 - CP_SIZE, CP_SIZE, CP_SIZE)

    # ---- input row and MB1 ----
    ring_left = cp_left + CP_SIZE + 0.7 + TAP_WIDTH
    mb1_left = ring_left + RING_GAP
    mb1 = nfet_row(core, mb1_left, m1_bottom, M1_WIDTH, 1, ties=[(0, 1)])
    m1_left = mb1_left + 2 * DIFF_END + 0.15 + MB1_GAP
    m1 = nfet_row(core, m1_left, m1_bottom, M1_WIDTH, 40, dummies=True)
    m1_right = m1_left + 2 * DIFF_END + 41 * (0.15 + CONTACTED) + 0.15

    # ---- cascode row, gate heads up ----
    cas_span = 2 * DIFF_END + 33 * (CAS_LENGTH + CONTACTED) + CAS_LENGTH
    cas_left = m1_left + round((m1_right - m1_left - cas_span) / 2, 3)
    cas = flipped(core, cascode_top, lambda cell: nfet_row(
        cell, cas_left, 0, CAS_WIDTH, 32, "sky130_fd_pr__nfet_01v8_lvt", dummies=True, length=CAS_LENGTH))

    # ---- tap ring ----
    ring = db.DBox(ring_left, m1_bottom - 1.3, m1_right + RING_GAP, LINE_TOP + 0.3)
    tap_ring(core, ring)

    def to_ring(strip, bottom, top):
        side = ring.left - 0.06 if strip.left < ring.center().x else ring.right + 0.06
        rect(core, "met1", min(side, strip.left), bottom, max(side, strip.right), top)

    for strip in cas["outer"]:
        to_ring(strip, cascode_bottom + 4, cascode_bottom + 7)
    to_ring(m1["outer"][1], m1_bottom + 1, m1_bottom + 3)
    to_ring(mb1["strips"][0], m1_bottom + 0.5, m1_bottom + 3.5)
    strap(core, [mb1["strips"][0], m1["outer"][0]], m1_bottom + 0.2, m1_bottom + 1.6)

    # ring to the VSS plate of C_P
    vss_tap = stack(core, db.DBox(ring.left - 0.75, cp["bottom"].bottom + 1, ring.left - 0.06, cp["bottom"].bottom + 6),
                    "met1", "met3")
    rect(core, "met3", cp["bottom"].right - 0.1, vss_tap.bottom, vss_tap.right, vss_tap.top)

    # ---- S, G and X ----
    s_bar = strap(core, m1["strips"][0::2], m1_bottom + 0.2, m1_bottom + 1.8)
    s_bar = rect(core, "met2", s_bar.left, s_bar.bottom, WIDTH, s_bar.top)
    label(core, "met2", "S", db.DBox(WIDTH - 0.5, s_bar.bottom, WIDTH, s_bar.top))
    g_bar = strap(core, m1["gates"], m1_bottom - 0.98, m1_bottom - 0.13)
    label(core, "met2", "G", g_bar)

    x_low = strap(core, m1["strips"][1::2], m1_bottom + 2.2, m1_top)
    x_high = strap(core, cas["strips"][1::2], cascode_bottom, cascode_bottom + 3)
    x_sheet = rect(core, "met2", min(x_low.left, x_high.left), x_low.bottom, max(x_low.right, x_high.right), x_high.top)
    label(core, "met2", "X", x_sheet)

    # ---- OUTS and OUTP ----
    drains = cas["strips"][0::2]
    centre = drains.pop(len(drains) // 2)
    outs_bottom, outs_top = cascode_bottom + 8, cascode_bottom + 11

    # RSN stands just outside the ring with its OUTS head under the OUTS bar.
    rsn_left = ring.right + TAP_WIDTH + 0.7
    rsn = res_high_po(core, rsn_left, (outs_bottom + outs_top) / 2 - 1.08, RSN_LENGTH)
    outs_head, nsn_head = rsn["ends"]

    outs = strap(core, drains + [outs_head], outs_bottom, outs_top)
    outs = rect(core, "met2", outs.left, outs.bottom, WIDTH, outs.top)
    label(core, "met2", "OUTS", db.DBox(WIDTH - 0.5, outs.bottom, WIDTH, outs.top))

    # OUTP climbs to met4 on the centre strip and runs left to C_P over the row.
    middle = centre.center().x
    low, high = cascode_bottom + 13, cascode_bottom + 22
    strap(core, [centre], low, high)
    rect(core, "met2", middle - 0.14, low, middle + 0.14, high)
    cuts(core, "via2", middle - 0.1, low + 0.085, middle + 0.1, high - 0.085, 0.2, 0.2)
    rect(core, "met3", middle - 0.5, low, middle + 0.5, high)
    cuts(core, "via3", middle - 0.41, low + 0.09, middle + 0.41, high - 0.09, 0.2, 0.2)
    rect(core, "met4", cp["top"].right - 0.5, low, middle + 0.5, high)
    outp = rect(core, "met4", cp["top"].center().x - 3, cp["top"].top, cp["top"].center().x + 3, HEIGHT)
    label(core, "met4", "OUTP", db.DBox(outp.left, HEIGHT - 0.5, outp.right, HEIGHT))

    # ---- CSN over the OUTS end of the cascode row ----
    # It keeps MIM_CLEAR from the OUTP riser on its left and from the met3 of the
    # RSN head below it. Its bottom plate drops to the ring on a met3 tab.
    nsn = stack(core, nsn_head, "met1", "met4")
    csn = mim(core, middle + 0.5 + MIM_CLEAR, nsn.top + MIM_CLEAR, CSN_SIZE, CSN_SIZE)
    rect(core, "met4", nsn.left, nsn.bottom, nsn.right, csn["top"].bottom + 0.5)
    tab = stack(core, db.DBox(ring.right + 0.01, nsn.bottom, ring.right + 0.4, csn["bottom"].bottom), "met1", "met3")
    rect(core, "met3", tab.left, tab.bottom, tab.right, csn["bottom"].top)

    # ---- gate lines ----
    line_right = cas["gates"][-1].right + 0.3
    lines = {}
    for index, net in enumerate(LINES):
        top = LINE_TOP - (len(LINES) - 1 - index) * LINE_PITCH
        lines[net] = rect(core, "met2", 0, top - LINE_WIDTH, line_right, top)
        label(core, "met2", net, db.DBox(0, top - LINE_WIDTH, 0.5, top))

    gate_nets = [f"GB{bit}" for bit in reversed(SIDE_ORDER)] + ["GM2", "GM2"] + [f"GB{bit}" for bit in SIDE_ORDER]
    for head, net in zip(cas["gates"], gate_nets):
        line = lines[net]
        rect(core, "met1", head.left, head.bottom, head.right, line.top)
        cuts(core, "via", head.left + 0.055, line.bottom + 0.085, head.right - 0.055, line.top - 0.085, 0.15, 0.17)

    # ---- gate decoupling array ----
    # A column joins its line by a met4 riser from its top plate. The GB0 pair at
    # the foot of the last column rises through the gap on that column's left.
    plates = []
    for column, nets in enumerate(COLUMNS):
        nets = [nets] * 4 if isinstance(nets, str) else nets
        x = ARRAY_LEFT + column * MIM_PITCH
        caps = [mim(core, x, array_top - MIM_SIZE - row * MIM_PITCH, MIM_SIZE, MIM_SIZE) for row in range(4)]
        plates += [cap["bottom"] for cap in caps]
        for upper, lower, net, next_net in zip(caps, caps[1:], nets, nets[1:]):
            if net == next_net:
                rect(core, "met4", upper["top"].left, lower["top"].top, upper["top"].right, upper["top"].bottom)

        line = lines[nets[0]]
        rect(core, "met4", x + MIM_SIZE / 2 - 0.5, caps[0]["top"].top, x + MIM_SIZE / 2 + 0.5, line.top)
        stack(core, db.DBox(x + MIM_SIZE / 2 - 0.5, line.bottom, x + MIM_SIZE / 2 + 0.5, line.top), "met2", "met4")
        if nets[-1] != nets[0]:
            line = lines[nets[-1]]
            gap = x - (MIM_PITCH - MIM_SIZE) / 2
            riser = rect(core, "met4", gap - 0.2, caps[-1]["top"].bottom, gap + 0.2, line.top)
            for cap in caps[2:]:
                rect(core, "met4", riser.right, cap["top"].bottom, cap["top"].left, cap["top"].top)
            stack(core, db.DBox(gap - 0.5, line.bottom, gap + 0.5, line.top), "met2", "met4")

    # one VSS sheet under the array, C_P and CB1
    cb1 = mim(core, array_right - CB1_SIZE, array_bottom - 1.2 - CB1_SIZE, CB1_SIZE, CB1_SIZE)
    sheet = rect(core, "met3", 0, cb1["bottom"].top, plates[-1].right, plates[0].top)
    rect(core, "met3", sheet.right, cp["bottom"].bottom, cp["bottom"].left, sheet.top)
    label(core, "met3", "VSS", db.DBox(0, sheet.bottom, 0.5, sheet.top))

    # ---- Cin and CGS ----
    cgs_top = ring.bottom - TAP_WIDTH - 0.5
    cgs = mim(core, WIDTH - 1.1 - CGS_SIZE, cgs_top - CGS_SIZE, CGS_SIZE, CGS_SIZE)
    cin_top = cgs_top - CGS_SIZE - 2.0
    cin = mim(core, WIDTH - 0.6 - CIN_SIZE, cin_top - CIN_SIZE, CIN_SIZE, CIN_SIZE)
    rect(core, "met4", cgs["top"].left + 1, cin["top"].top, cgs["top"].right - 1, cgs["top"].bottom)
    rfg = rect(core, "met3", cin["bottom"].center().x - 5, 0, cin["bottom"].center().x + 5, cin["bottom"].bottom)
    label(core, "met3", "RFG", db.DBox(rfg.left, 0, rfg.right, 0.5))

    # S down to the bottom plate of CGS at the right edge
    s_drop = stack(core, db.DBox(WIDTH - 1.6, s_bar.bottom, WIDTH - 0.4, s_bar.top), "met2", "met3")
    rect(core, "met3", s_drop.left, cgs["bottom"].top - 0.5, s_drop.right, s_drop.top)

    # ---- bias resistor, G at its lower end and IREF at its upper end ----
    rg_left = cp_left + 8
    rg = res_high_po(core, rg_left, cin_top + MIM_CLEAR + 0.2, RG_LENGTH)
    g_end, iref_end = rg["ends"]
    wire_left, wire_right = rg_left - 0.05, rg_left + 0.74

    stack(core, g_end, "met1", "met4")
    rect(core, "met4", wire_left, cin["top"].top, wire_right, g_end.top)
    rect(core, "met2", wire_left, g_end.bottom, wire_right, g_bar.top)
    rect(core, "met2", wire_left, g_bar.bottom, g_bar.left, g_bar.top)

    iref_pad = strap(core, [mb1["strips"][1]], m1_bottom + 2.2, m1_top)
    rect(core, "met2", wire_left, iref_pad.bottom, iref_pad.right, m1_bottom + 3.8)
    rect(core, "met2", wire_left, iref_pad.bottom, wire_right, iref_end.top)
    stack(core, iref_end, "met1", "met4")

    # CB1 reaches the upper end by a met4 riser between the array and Cin.
    riser = rect(core, "met4", array_right + 0.25, cb1["top"].bottom, array_right + 1.55, iref_end.top - 0.1)
    rect(core, "met4", cb1["top"].right, cb1["top"].bottom, riser.left, cb1["top"].top)
    rect(core, "met4", riser.right, iref_end.bottom + 0.1, iref_end.right, riser.top)
    iref = rect(core, "met4", cb1["top"].center().x - 3, 0, cb1["top"].center().x + 3, cb1["top"].bottom)
    label(core, "met4", "IREF", db.DBox(iref.left, 0, iref.right, 0.5))

    rect(core, "boundary", 0, 0, WIDTH, HEIGHT)
    core.flatten(-1, True)
    return layout, core


if __name__ == "__main__":
    layout, core = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = core.dbbox()
    print(f"vglna_core {box.width():.2f} x {box.height():.2f} um: {GDS.relative_to(ROOT)}")
