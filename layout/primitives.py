# ==============================================================================
# primitives.py    Shared drawing primitives for the drawn blocks
# ==============================================================================

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rule values (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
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
    "lvtn":     (125, 44),
    "boundary": (235, 4),
}
LABEL_PURPOSE = 5

CONTACTED  = 0.28     # strip between gates: 2 x 0.055 licon.11 + 0.17 licon
DIFF_END   = 0.265    # outer strip: 0.055 + 0.17 + 0.04 licon.5
HEAD_GAP   = 0.235    # poly licon below the diffusion: Magic's licon.9 + psdm.5a on a PMOS, and li.3 beside a 0.42 um strip
HEAD_DROP  = 0.48     # second row of gate heads, below the first
HEAD_PITCH = 0.5      # closer gates alternate their heads between two rows
TAP_WIDTH  = 0.41     # 0.17 licon with 0.12 licon.7 on both sides
IMPLANT    = 0.125    # nsdm and psdm beyond diffusion and tap
WELL       = 0.18     # nwell beyond p+ diffusion and n+ tap

MODELS = {
    "n":     "sky130_fd_pr__nfet_01v8",
    "n_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "p":     "sky130_fd_pr__pfet_01v8",
}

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


def via1(cell, left, bottom, right, top):
    """via cuts where a met1 riser crosses a met2 wire; the box is their overlap."""
    return cuts(cell, "via", left + 0.055, bottom + 0.085, right - 0.055, top - 0.085, 0.15, 0.17)


def placed(cell, trans, draw):
    """Run draw on a scratch cell, place that with trans, and map the boxes that draw returned."""
    layout = cell.layout()
    scratch = layout.create_cell(f"{cell.name}_part{layout.cells()}")
    result = draw(scratch)
    cell.insert(db.DCellInstArray(scratch.cell_index(), trans))

    def mapped(item):
        if isinstance(item, db.DBox):
            return trans * item
        if isinstance(item, list):
            return [mapped(value) for value in item]
        if isinstance(item, dict):
            return {key: mapped(value) for key, value in item.items()}
        return item

    return mapped(result)


def flipped(cell, top, draw):
    """placed upside down, with the scratch cell's y = 0 at top."""
    return placed(cell, db.DTrans(db.DTrans.M0, db.DVector(0, top)), draw)


# ------------------------------------------------------------------------------
# MOS finger row
# ------------------------------------------------------------------------------

def mos_row(cell, x, y, width, fingers, length=0.15, kind="n", dummies=False, ties=(), head_shift=0.0,
            implant=True):
    """Fingers in x with shared strips, gate heads below. Origin is the diffusion's lower left.

    Finger i lies between strips[i] and strips[i + 1]. A dummy's gate is tied to its outer strip,
    and ties lists further (gate, strip) pairs joined on li. head_shift moves every head off its
    gate's centre in x, which clears a strip's met1 riser beside a short gate. A PMOS row needs
    its n-well from the caller, and implant=False leaves the select layer to the caller too.
    """
    gates = fingers + 2 * dummies
    pitch = length + CONTACTED
    right = x + 2 * DIFF_END + (gates - 1) * pitch + length
    top = y + width
    rows = 2 if gates > 1 and pitch < HEAD_PITCH else 1
    if abs(head_shift) > (length + 0.27) / 2 - 0.02:
        raise ValueError(f"a head shifted by {head_shift} leaves its gate of {length}")

    rect(cell, "diff", x, y, right, top)
    if implant:
        rect(cell, "psdm" if kind == "p" else "nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)
    if kind == "n_lvt":
        rect(cell, "lvtn", x + DIFF_END - 0.18, y - 0.18, right - DIFF_END + 0.18, top + 0.18)

    # source and drain strips
    # A 0.42 um finger holds one licon with 0.125 to its edges, and its li reaches 0.08 past the cut (li.5).
    inset = min(0.14, round((width - 0.17) / 2, 3))
    strips = []
    for index in range(gates + 1):
        left = x + 0.04 + index * pitch
        rect(cell, "li", left, y + inset - 0.08, left + 0.17, top - inset + 0.08)
        cuts(cell, "licon", left, y + inset, left + 0.17, top - inset, 0.17, 0.17)
        cuts(cell, "mcon", left, y + 0.09, left + 0.17, top - 0.09, 0.17, 0.19)
        strips.append(rect(cell, "met1", left - 0.045, y + 0.03, left + 0.215, top - 0.03))

    # gate heads
    # A gate wider than its head ends 0.13 past the diffusion and reaches its head by a stub,
    # which keeps field poly off a long gate's node.
    heads = []
    for index in range(gates):
        left = x + DIFF_END + index * pitch
        centre = left + length / 2 + head_shift
        cut_top = y - HEAD_GAP - (index % rows) * HEAD_DROP
        stub = rows == 1 and centre - 0.135 >= left and centre + 0.135 <= left + length
        rect(cell, "poly", left, y - 0.13 if stub else cut_top - 0.25, left + length, top + 0.13)
        rect(cell, "poly", centre - 0.135, cut_top - 0.25, centre + 0.135, y - 0.1 if stub else cut_top + 0.08)
        rect(cell, "licon", centre - 0.085, cut_top - 0.17, centre + 0.085, cut_top)
        rect(cell, "li", centre - 0.085, cut_top - 0.27, centre + 0.085, cut_top + 0.08)
        rect(cell, "mcon", centre - 0.085, cut_top - 0.17, centre + 0.085, cut_top)
        heads.append(rect(cell, "met1", centre - 0.13, cut_top - 0.31, centre + 0.13, cut_top + 0.06))

    lowest_cut = y - HEAD_GAP - (rows - 1) * HEAD_DROP - 0.17
    first = x + DIFF_END + length / 2 + head_shift
    last = first + (gates - 1) * pitch
    rect(cell, "npc", first - 0.185, lowest_cut - 0.1, last + 0.185, y - 0.09)

    # gate to strip on li
    if dummies:
        ties = [(0, 0), (gates - 1, gates)] + list(ties)
    for gate, strip in ties:
        cut_top = y - HEAD_GAP - (gate % rows) * HEAD_DROP
        strip_left = x + 0.04 + strip * pitch
        head_left = x + DIFF_END + gate * pitch + length / 2 + head_shift - 0.085
        rect(cell, "li", strip_left, cut_top - 0.27, strip_left + 0.17, y + inset)
        rect(cell, "li", min(strip_left, head_left), cut_top - 0.27, max(strip_left, head_left) + 0.17, cut_top + 0.08)

    outer = []
    if dummies:
        outer = [strips.pop(0), strips.pop()]
        heads = heads[1:-1]

    extent = db.DBox(x - IMPLANT, lowest_cut - 0.14, right + IMPLANT, top + (0.18 if kind == "n_lvt" else 0.13))
    return {"box": extent, "diff": db.DBox(x, y, right, top), "strips": strips, "gates": heads,
            "outer": outer, "model": MODELS[kind]}


def strap(cell, pads, bottom, top):
    """A met2 bar from bottom to top across the given met1 pads, with a via column on each."""
    for pad in pads:
        cuts(cell, "via", pad.left + 0.055, max(pad.bottom, bottom) + 0.085,
             pad.right - 0.055, min(pad.top, top) - 0.085, 0.15, 0.17)
    return rect(cell, "met2", min(pad.left for pad in pads), bottom, max(pad.right for pad in pads), top)


# ------------------------------------------------------------------------------
# Taps and wells
# ------------------------------------------------------------------------------

def tap_strip(cell, x, y, length, kind="p", vertical=False):
    """A tap TAP_WIDTH across: p+ to the substrate, or n+ to an n-well that the caller draws.

    Origin is the tap's lower left.
    """

    def draw(layer, start, low, end, high, size=0, space=0):
        box = (x + low, y + start, x + high, y + end) if vertical else (x + start, y + low, x + end, y + high)
        return cuts(cell, layer, *box, size, space) if size else rect(cell, layer, *box)

    tap = draw("tap", 0, 0, length, TAP_WIDTH)
    draw("psdm" if kind == "p" else "nsdm", -IMPLANT, -IMPLANT, length + IMPLANT, TAP_WIDTH + IMPLANT)
    draw("licon", 0.12, 0.12, length - 0.12, TAP_WIDTH - 0.12, 0.17, 0.17)
    draw("li", 0.04, 0.12, length - 0.04, TAP_WIDTH - 0.12)
    draw("mcon", 0.1, 0.12, length - 0.1, TAP_WIDTH - 0.12, 0.17, 0.19)
    metal = draw("met1", 0.04, 0.06, length - 0.04, TAP_WIDTH - 0.06)
    return {"box": tap.enlarged(IMPLANT, IMPLANT), "tap": tap, "met1": metal}


def nwell(cell, box):
    """An n-well over box, which must hold its p+ diffusion and n+ tap with WELL to spare."""
    return rect(cell, "nwell", box)


def well_tap(cell, x, y, length, vertical=False):
    """An n+ tap in its own n-well, wide enough for nwell.1 (0.84 um)."""
    tap = tap_strip(cell, x, y, length, "n", vertical)
    margin = max(WELL, (0.84 - TAP_WIDTH) / 2)
    nwell(cell, tap["tap"].enlarged(margin, margin))
    return tap


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------

def mim(cell, x, y, width, length, margin=0.2, via_pitch=0.4):
    """cap_mim_m3_1: bottom plate met3, top plate met4 through via3. Origin is capm's lower left."""
    rect(cell, "capm", x, y, x + width, y + length)
    bottom = rect(cell, "met3", x - margin, y - margin, x + width + margin, y + length + margin)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, via_pitch - 0.2)
    return {"box": bottom, "bottom": bottom, "top": top}


def write_gds(layout, top, path, root):
    """Write the block and print its size."""
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = top.dbbox()
    print(f"{top.name} {box.width():.2f} x {box.height():.2f} um: {path.relative_to(root)}")
