# ==============================================================================
# vglna_core.py    Layout of the drawn LNA core
# ==============================================================================

from pathlib import Path

import klayout.db as db

from primitives import mos_row, via1, write_gds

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


def land(cell, riser, line):
    """Join a met4 riser to the met2 line it ends on, through a met3 pad."""
    middle = riser.center().x
    rect(cell, "met3", middle - 0.3, line.bottom, middle + 0.3, line.top)
    for cut in ("via2", "via3"):
        cuts(cell, cut, middle - 0.11, line.bottom + 0.09, middle + 0.11, line.top - 0.09, 0.2, 0.2)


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

    # Resistor heads take 0.19 x 2.0 licon slots (licon.1b/c), as many as the width holds.
    slots = max(1, int((width - 0.16 + 0.17) // 0.36))
    ends = []
    for low in (y, top - head - 0.08):
        for slot in range(slots):
            middle = x + width / 2 + (slot - (slots - 1) / 2) * 0.36
            rect(cell, "licon", middle - 0.095, low + 0.08, middle + 0.095, low + 2.08)
        rect(cell, "li", x, low, x + width, low + 2.16)
        cuts(cell, "mcon", x + 0.08, low + 0.09, x + width - 0.08, low + 2.07, 0.17, 0.19)
        ends.append(rect(cell, "met1", x + 0.05, low + 0.03, x + width - 0.05, low + 2.13))
    return {"box": db.DBox(x - 0.29, y - 0.2, x + width + 0.29, top + 0.2), "ends": ends}


# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# The gate lines run in a band across the core, one for each steering unit
# with GM2 on top. Under the band at the right, the cascode row stands on the
# input row inside one tap ring, with C_P and the gate MIM array to its left
# and Cin and CB1 along the bottom. The secondary's damping sits at the OUTS
# end of the cascode row, RSN outside the ring and CSN over the row's right
# half. Over the band, the trim switches stand on the GM2 line with their
# trims above them, and the bottom band holds the OUTS phase network under
# the array, reached by a met2 run from the OUTS bar.

BOTTOM_BAND = 15.0
BAND_BOTTOM = BOTTOM_BAND + 84.4      # lower edge of the lowest gate line
WIDTH       = 158.2

UNITS      = 31
LINES      = [f"GU{unit:02d}" for unit in range(UNITS)] + ["GM2"]      # bottom to top
LINE_WIDTH = 0.6
LINE_PITCH = 1.0
LINE_TOP   = BAND_BOTTOM + (len(LINES) - 1) * LINE_PITCH + LINE_WIDTH

# Steering units outward from M2 on each side. Units turn on in index order
# and alternate sides, so the conducting units are centred on M2 at every
# even code and off it by at most 1.5 finger pitches (at code 1). The right
# side has the 16th finger and takes the even units; its first finger stands
# apart from M2's two, because a finger between them would share their OUTP
# strip. From the left end the row reads 29 27 ... 03 01, M2, 00 02 ... 28 30.
RIGHT_UNITS = list(range(0, UNITS, 2))
LEFT_UNITS  = list(range(1, UNITS, 2))

# Gate MIMs, top row first in each column. Every MIM has its own met4 riser
# to its line except the GM2 pair, which is joined and kept in the column
# nearest M2.
MIM_SIZE     = 12.0
ROW_PITCH    = 13.0
COLUMN_PITCH = 14.2      # 12 um MIM and a channel of three risers
ARRAY_LEFT   = 2.9       # the first column's channel holds four
RISER_WIDTH  = 0.4
RISER_PITCH  = 0.7
RISER_CLEAR  = 0.4       # to a top plate, which counts as wide metal (m4.5ab)
ARRAY        = ([LINES[0:5]] + [LINES[5 + 4 * column:9 + 4 * column] for column in range(6)]
                + [["GM2", "GM2", "GU29", "GU30"]])

M1_WIDTH   = 3.0
M1_LENGTH  = 0.25
CAS_WIDTH  = 24.0
CAS_LENGTH = 0.2
ROW_GAP    = 1.0      # input row top to cascode row bottom
RING_GAP   = 0.5      # diffusion to tap ring
MB1_GAP    = 0.7      # keeps nsdm.2 between MB1 and the input row

CP_WIDTH   = 13.5     # narrow and tall, so the longer input row fits the core's width
CP_LENGTH  = 15.48
CP_TOP     = BAND_BOTTOM + 5.9
CIN_SIZE   = 40.0
CB1_SIZE   = 30.0
RG_LENGTH  = 20.0
RSN_LENGTH = 1.0
CSN_SIZE   = 10.0

# OUTS phase network: two res_high_po_5p73, the DC block and the OUTS MIM
RPH_LENGTH = 0.8
RPH_WIDTH  = 5.73
CPH_WIDTH, CPH_LENGTH = 57.2, 43.7
COS_SIZE   = 11.5

# Tank trims: a 2 um switch and a 1 x 1 um MIM a unit. Separate bottom plates
# keep 1.34 from each other's capm, so the pitch is 2.54 at least.
SWITCH_WIDTH  = 2.0
SWITCH_SHIFT  = 0.19     # head off the gate, clear of the source strip's drop
TRIM_PITCH    = 2.6
TRIM_CLEAR    = 1.6      # last switch to the ring
SWITCH_BOTTOM = LINE_TOP + 0.1      # heads land on the GM2 line
TAP_BOTTOM    = SWITCH_BOTTOM + SWITCH_WIDTH + 0.4
TRIM_BOTTOM   = TAP_BOTTOM + TAP_WIDTH + 0.125 + 1.0    # 1 um over the tap's psdm
HEIGHT        = round(TRIM_BOTTOM + 1.6, 1)

# Every met3 off a MIM's own bottom plate keeps 1.34 from its capm (Magic capm.11),
# and two bottom plates keep 1.2 beyond 0.14 around their capm (capm.2b).
MIM_CLEAR  = 1.4


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("vglna_core")

    lines_bottom = BAND_BOTTOM
    cascode_top = lines_bottom - 1.3    # far gate heads end 0.98 above the diffusion
    cascode_bottom = cascode_top - CAS_WIDTH
    m1_top = cascode_bottom - ROW_GAP
    m1_bottom = m1_top - M1_WIDTH

    array_top = lines_bottom - MIM_CLEAR
    array_right = ARRAY_LEFT + (len(ARRAY) - 1) * COLUMN_PITCH + MIM_SIZE
    array_bottom = array_top - 3 * ROW_PITCH - MIM_SIZE

    # ---- C_P ----
    cp_left = array_right + 1.6
    cp = mim(core, cp_left, CP_TOP - CP_LENGTH, CP_WIDTH, CP_LENGTH)

    # ---- input row and MB1 ----
    ring_left = cp_left + CP_WIDTH + 0.7 + TAP_WIDTH
    mb1_left = ring_left + RING_GAP
    mb1 = nfet_row(core, mb1_left, m1_bottom, M1_WIDTH, 1, length=M1_LENGTH, ties=[(0, 1)])
    m1_left = mb1_left + 2 * DIFF_END + M1_LENGTH + MB1_GAP
    m1 = nfet_row(core, m1_left, m1_bottom, M1_WIDTH, 40, dummies=True, length=M1_LENGTH)
    m1_right = m1_left + 2 * DIFF_END + 41 * (M1_LENGTH + CONTACTED) + M1_LENGTH

    # ---- cascode row, gate heads up ----
    cas_span = 2 * DIFF_END + 34 * (CAS_LENGTH + CONTACTED) + CAS_LENGTH
    cas_left = m1_left + round((m1_right - m1_left - cas_span) / 2, 3)
    cas = flipped(core, cascode_top, lambda cell: nfet_row(
        cell, cas_left, 0, CAS_WIDTH, 33, "sky130_fd_pr__nfet_01v8_lvt", dummies=True, length=CAS_LENGTH))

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

    # ---- CSN over the OUTS end of the cascode row ----
    # It keeps MIM_CLEAR from the OUTP riser on its left and from the met3 of the
    # RSN head below it. Its bottom plate drops to the ring on a met3 tab.
    nsn = stack(core, nsn_head, "met1", "met4")
    csn = mim(core, max(middle + 0.5 + MIM_CLEAR, nsn.right + 0.5 - CSN_SIZE), nsn.top + MIM_CLEAR, CSN_SIZE, CSN_SIZE)
    rect(core, "met4", nsn.left, nsn.bottom, nsn.right, csn["top"].bottom + 0.5)
    tab = stack(core, db.DBox(ring.right + 0.01, nsn.bottom, ring.right + 0.4, csn["bottom"].bottom), "met1", "met3")
    rect(core, "met3", tab.left, tab.bottom, tab.right, csn["bottom"].top)

    # ---- gate lines ----
    line_right = cas["gates"][-1].right + 0.3
    lines = {}
    for index, net in enumerate(LINES):
        bottom = BAND_BOTTOM + index * LINE_PITCH
        lines[net] = rect(core, "met2", 0, bottom, line_right, bottom + LINE_WIDTH)
        label(core, "met2", net, db.DBox(0, bottom, 0.5, bottom + LINE_WIDTH))

    gate_nets = ([f"GU{unit:02d}" for unit in reversed(LEFT_UNITS)] + ["GM2", "GM2"]
                 + [f"GU{unit:02d}" for unit in RIGHT_UNITS])
    for head, net in zip(cas["gates"], gate_nets):
        line = lines[net]
        rect(core, "met1", head.left, head.bottom, head.right, line.top)
        cuts(core, "via", head.left + 0.055, line.bottom + 0.085, head.right - 0.055, line.top - 0.085, 0.15, 0.17)

    # ---- gate decoupling array ----
    # The top MIM of a column rises from its top edge. Each lower one reaches
    # the channel on its column's left by a tab and rises there, the upper rows
    # nearest the column, so that no riser crosses another.
    plates = []
    for column, nets in enumerate(ARRAY):
        x = ARRAY_LEFT + column * COLUMN_PITCH
        caps = [mim(core, x, array_top - MIM_SIZE - row * ROW_PITCH, MIM_SIZE, MIM_SIZE)
                for row in range(len(nets))]
        plates += [cap["bottom"] for cap in caps]
        track = 0
        for row, (cap, net) in enumerate(zip(caps, nets)):
            top = cap["top"]
            if row and net == nets[row - 1]:
                rect(core, "met4", top.left, top.top, top.right, caps[row - 1]["top"].bottom)
                continue
            if row == 0:
                middle = x + MIM_SIZE / 2
                riser = rect(core, "met4", middle - RISER_WIDTH / 2, top.top, middle + RISER_WIDTH / 2,
                             lines[net].top)
            else:
                right = top.left - RISER_CLEAR - track * RISER_PITCH
                middle = top.center().y
                riser = rect(core, "met4", right - RISER_WIDTH, middle - 0.5, right, lines[net].top)
                rect(core, "met4", right, middle - 0.5, top.left, middle + 0.5)
                track += 1
            land(core, riser, lines[net])

    # one VSS sheet under the array, C_P and CB1
    cb1 = mim(core, array_right - CB1_SIZE, array_bottom - 1.2 - CB1_SIZE, CB1_SIZE, CB1_SIZE)
    sheet = rect(core, "met3", 0, cb1["bottom"].top, plates[-1].right, plates[0].top)
    # The fifth-row MIM's corner comes within 1.2 of the next column's (capm.2b),
    # so the sheet reaches down past it.
    foot = min(plate.bottom for plate in plates)
    rect(core, "met3", 0, foot, ARRAY_LEFT + COLUMN_PITCH + MIM_SIZE / 2, sheet.bottom)
    rect(core, "met3", sheet.right, cp["bottom"].bottom, cp["bottom"].left, sheet.top)
    label(core, "met3", "VSS", db.DBox(0, sheet.bottom, 0.5, sheet.top))

    # ---- Cin ----
    cin_top = BOTTOM_BAND + CIN_SIZE + 0.6
    cin = mim(core, WIDTH - 0.6 - CIN_SIZE, cin_top - CIN_SIZE, CIN_SIZE, CIN_SIZE)
    rfg = rect(core, "met3", cin["bottom"].center().x - 5, 0, cin["bottom"].center().x + 5, cin["bottom"].bottom)
    label(core, "met3", "RFG", db.DBox(rfg.left, 0, rfg.right, 0.5))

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


    # ---- OUTS phase network, bottom band ----
    # OUTS leaves the left end of its bar on met2, passes over the ring and
    # above RG, drops in the channel between the array and C_P, and runs under
    # the array to the resistors' lower heads at the left edge. The bottom
    # plates of the DC block and the OUTS MIM join the array's VSS sheet.
    cph = mim(core, ARRAY_LEFT + 14.4, plates[-1].bottom - 2.0 - CPH_LENGTH, CPH_WIDTH, CPH_LENGTH)
    rect(core, "met3", cph["bottom"].left, cph["bottom"].top, cph["bottom"].right, sheet.bottom + 0.1)
    rect(core, "met3", cph["bottom"].right, cph["bottom"].bottom, cb1["bottom"].left, cb1["bottom"].top)
    cos = mim(core, ARRAY_LEFT, 1.2, COS_SIZE, COS_SIZE)
    rect(core, "met3", cos["bottom"].right, cos["bottom"].bottom, cph["bottom"].left, cos["bottom"].top + 1.2)
    rph = [res_high_po(core, ARRAY_LEFT + index * (RPH_WIDTH + 1.5), cos["bottom"].top + MIM_CLEAR + 0.8,
                       RPH_LENGTH, RPH_WIDTH) for index in range(2)]
    lowers = [resistor["ends"][0] for resistor in rph]
    uppers = [resistor["ends"][1] for resistor in rph]

    channel = array_right + 0.3
    rect(core, "met2", channel, outs.bottom, outs.left, outs.top)
    rect(core, "met2", channel, plates[-1].bottom - 0.9, channel + 0.6, outs.top)
    down = lowers[0].right + 0.45
    rect(core, "met2", down, plates[-1].bottom - 0.9, channel + 0.6, plates[-1].bottom - 0.3)
    rect(core, "met2", down, lowers[0].bottom + 0.3, down + 0.6, plates[-1].bottom - 0.3)
    strap(core, lowers, lowers[0].bottom + 0.3, lowers[0].top - 0.3)

    # OUTS down to the top plate of its MIM, NPH across to the DC block
    for lower in lowers:
        stack(core, lower, "met1", "met4")
        rect(core, "met4", lower.left + 0.5, cos["top"].top - 0.5, lower.right - 0.5, lower.top)
    for upper in uppers:
        stack(core, upper, "met1", "met4")
    rect(core, "met4", uppers[0].left, uppers[0].bottom, cph["top"].left + 0.5, uppers[0].top)

    # ---- tank trims and their switches, over the band ----
    # One switch a unit, in unit order from the left, stands on the GM2 line
    # with its head landed on it. Its source strip drops straight to the unit's
    # line past the shifted head, and its drain climbs to met3 and runs over
    # the row's tap strip to its own trim.
    first = ring.left - TRIM_CLEAR - (UNITS - 1) * TRIM_PITCH - (2 * DIFF_END + 0.15)
    trims = []
    for unit in range(UNITS):
        switch = mos_row(core, first + unit * TRIM_PITCH, SWITCH_BOTTOM, SWITCH_WIDTH, 1, head_shift=SWITCH_SHIFT)
        source, drain = switch["strips"]
        head = switch["gates"][0]
        via1(core, head.left, head.bottom, head.right, head.top)

        line = lines[f"GU{unit:02d}"]
        rect(core, "met1", source.left, line.bottom, source.right, source.top)
        via1(core, source.left, line.bottom, source.right, line.top)

        pad = rect(core, "met2", drain.left - 0.02, SWITCH_BOTTOM + 0.5, drain.right + 0.02, drain.top)
        via1(core, drain.left, pad.bottom, drain.right, pad.top)
        cuts(core, "via2", pad.left + 0.05, pad.bottom + 0.085, pad.right - 0.05, pad.top - 0.085, 0.2, 0.2)
        middle = drain.center().x
        rect(core, "met3", middle - 0.18, pad.bottom, middle + 0.18, TRIM_BOTTOM)
        trims.append(mim(core, middle - 0.5, TRIM_BOTTOM, 1.0, 1.0))

    tap = tap_strip(core, first - 0.6, TAP_BOTTOM, ring.left + 0.8 - first)
    rect(core, "met1", ring.left - 0.35, ring.top + 0.1, ring.left - 0.06, tap["met1"].top)

    # OUTP: a met4 bar on the trims' top plates, reached from C_P's top plate
    # by a riser through the band in the gap between two trims
    bar = rect(core, "met4", trims[0]["top"].left, trims[0]["top"].bottom, trims[-1]["top"].right, trims[0]["top"].top)
    gaps = [(left["box"].right + right["box"].left) / 2 for left, right in zip(trims, trims[1:])]
    middle = min(gaps, key=lambda gap: abs(gap - cp["top"].left - 1.5))
    riser = rect(core, "met4", middle - 0.4, cp["top"].top - 0.5, middle + 0.4, bar.top)
    outp = rect(core, "met4", riser.left, bar.top, riser.right, HEIGHT)
    label(core, "met4", "OUTP", db.DBox(outp.left, HEIGHT - 0.5, outp.right, HEIGHT))

    rect(core, "boundary", 0, 0, WIDTH, HEIGHT)
    core.flatten(-1, True)
    return layout, core


if __name__ == "__main__":
    write_gds(*build(), GDS, ROOT)
