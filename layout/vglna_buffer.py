# ==============================================================================
# vglna_buffer.py    Layout of the 50 ohm test buffer
# ==============================================================================

from pathlib import Path

import klayout.db as db

from primitives import (CONTACTED, DIFF_END, TAP_WIDTH, WELL, label, mim, mos_row, nwell, rect, stack,
                        strap, tap_strip, via1, write_gds)

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "gds" / "vglna_buffer.gds"

# ------------------------------------------------------------------------------
# Devices (um)
# ------------------------------------------------------------------------------

FOLLOWER_FINGERS, FOLLOWER_WIDTH, FOLLOWER_LENGTH = 26, 5.0, 0.15
SINK_FINGERS, SINK_WIDTH, SINK_LENGTH             = 40, 4.0, 0.5
MIRROR_WIDTH, MIRROR_LENGTH                       = 4.0, 0.5
COPY_WIDTH, COPY_LENGTH                           = 3.0, 0.25
COUT_SIZE = 70.0
CB2_SIZE  = 20.0

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# XCOUT fills the top. Under it a SRC bus runs along the tops of the follower
# row and the sink row, whose SRC strips rise straight into it, and climbs to
# XCOUT's top plate on met4, so SRC is one short sheet. The follower's gate
# heads face down and leave OUTP at the left edge on a short met1 bar, away
# from RFOUT's plate. MB3 is the last finger of the sink's diffusion, between
# a sink finger and a dummy. The PMOS mirror (MP1 MP2 MP2 MP1, dummies at
# both ends) and MB2 sit under the sink, and XCB2 stands at the right end of
# the rows. VDD comes in on a met3 strap at the left, VSS through XCB2's
# bottom plate at the right.
# The follower's 3.5 mA is carried at no more than 1 mA/um on met1 and met2
# and 2 mA/um on met3 and met4, which are over twice as thick: the VDD and
# VSS bars are 1.8 um of met2 and met3 together, the SRC bus 3 um of all four
# metals and the VDD strap 2.5 um of met3. The bars cover only the lower part
# of each row, because over the whole row they added about 9 fF to SRC.
# The dummies are shorted (MP1's at NP, MB3's at VBUF, the sink's at VSS),
# so LVS drops them and the schematic needs none.

MARGIN     = 0.5
STRAP      = 2.5      # VDD strap on met3 at the left edge
FOLLOWER_X = 3.7
ROW_GAP    = 1.0      # follower diffusion to sink diffusion
BUS        = 3.0
BUS_GAP    = 0.4      # diffusion top to the SRC bus
MIM_CLEAR  = 1.4      # met3 of another net from a capm (Magic capm.11, 1.34)
MIM_GAP    = 1.8      # XCB2's capm under XCOUT's
TAP_CLEAR  = 0.4      # tap to the lowest gate head
WELL_CLEAR = 0.6      # n-well to the p-tap over it
NTAP_DROP  = 1.4      # mirror diffusion to the n-tap under it
COPY_CLEAR = 0.6      # n-well to MB2's diffusion
BAR        = 0.2      # supply bars inside the diffusion
SUPPLY_BAR = 2.0      # top of the VDD and VSS bars over the rows


def span(fingers, length, dummies=False):
    gates = fingers + 2 * dummies
    return 2 * DIFF_END + (gates - 1) * (length + CONTACTED) + length


def grid(value):
    return round(value / 0.005) * 0.005


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vglna_buffer")

    # ---- heights, from XCB2 upward and from the rows downward ----
    cb2_bottom = MARGIN + 0.2
    cout_bottom = cb2_bottom + CB2_SIZE + MIM_GAP
    bus_top = cout_bottom - MIM_CLEAR
    bus_bottom = bus_top - BUS
    row_top = bus_bottom - BUS_GAP
    follower_y = row_top - FOLLOWER_WIDTH
    sink_y = row_top - SINK_WIDTH
    ptap_y = grid(follower_y - 1.025 - TAP_CLEAR - TAP_WIDTH)
    mirror_y = grid(ptap_y - WELL_CLEAR - WELL - MIRROR_WIDTH)
    ntap_y = mirror_y - NTAP_DROP

    follower_x = FOLLOWER_X
    sink_x = grid(follower_x + span(FOLLOWER_FINGERS, FOLLOWER_LENGTH) + ROW_GAP)
    sink_right = sink_x + span(SINK_FINGERS + 1, SINK_LENGTH, True)
    mirror_x = sink_x + 1.0
    mirror_right = mirror_x + span(4, MIRROR_LENGTH, True)
    copy_x = grid(mirror_right + WELL + COPY_CLEAR)

    # ---- rows, every gate head down ----
    follower = mos_row(top, follower_x, follower_y, FOLLOWER_WIDTH, FOLLOWER_FINGERS, FOLLOWER_LENGTH)
    # finger 41 is MB3, diode-tied on li; the right dummy sits on MB3's drain
    sink = mos_row(top, sink_x, sink_y, SINK_WIDTH, SINK_FINGERS + 1, SINK_LENGTH, dummies=True,
                   ties=[(41, 42), (42, 42)])
    # MP1 MP2 MP2 MP1 with NP on the outer strips, the dummies tied to them
    mirror = mos_row(top, mirror_x, mirror_y, MIRROR_WIDTH, 4, MIRROR_LENGTH, "p", dummies=True,
                     ties=[(0, 1), (1, 1), (4, 5), (5, 5)])
    copy = mos_row(top, copy_x, mirror_y, COPY_WIDTH, 1, COPY_LENGTH)

    # ---- XCOUT, top plate SRC ----
    cout = mim(top, MARGIN + 0.2, cout_bottom, COUT_SIZE, COUT_SIZE)

    # ---- SRC bus ----
    bus = stack(top, db.DBox(follower_x, bus_bottom, sink["strips"][39].right, bus_top), "met1", "met4")
    rect(top, "met4", bus.left, bus.top - 0.5, bus.right, cout["top"].bottom + 1.0)
    for strip in follower["strips"][1::2] + sink["strips"][1:40:2]:
        rect(top, "met1", strip.left, strip.top - 0.1, strip.right, bus.bottom + 0.1)

    # ---- OUTP ----
    heads = follower["gates"]
    outp = rect(top, "met1", heads[0].left, min(head.bottom for head in heads),
                heads[-1].right, max(head.top for head in heads))
    wire = rect(top, "met1", 0, outp.center().y - 0.2, outp.left, outp.center().y + 0.2)
    label(top, "met1", "OUTP", db.DBox(0, wire.bottom, 0.5, wire.top))

    # ---- VDD: strap, follower drains, mirror sources and n-tap ----
    vdd = rect(top, "met3", MARGIN, 0, MARGIN + STRAP, row_top - BAR)
    label(top, "met3", "VDD", db.DBox(vdd.left, 0, vdd.right, 0.5))
    drains = strap(top, follower["strips"][0::2], follower_y + BAR, follower_y + SUPPLY_BAR)
    stack(top, db.DBox(vdd.left, drains.bottom, drains.right, drains.top), "met2", "met3")

    strips = mirror["strips"]
    sources = strap(top, [strips[1], strips[3]], mirror_y + BAR, mirror_y + 1.8)
    stack(top, db.DBox(vdd.left, sources.bottom, vdd.right, sources.top), "met2", "met3")
    rect(top, "met2", vdd.right, sources.bottom, sources.left, sources.top)

    ntap = tap_strip(top, mirror_x, ntap_y, mirror_right - mirror_x, "n")
    nwell(top, db.DBox(mirror_x - WELL, ntap_y - WELL, mirror_right + WELL, mirror_y + MIRROR_WIDTH + WELL))
    stack(top, db.DBox(vdd.left, ntap_y - 0.1, vdd.right, ntap_y + TAP_WIDTH + 0.1), "met1", "met3")
    rect(top, "met1", vdd.right, ntap["met1"].bottom, ntap["met1"].left, ntap["met1"].top)

    # ---- NP: mirror gates and outer strips, MB2's drain ----
    heads = mirror["gates"]
    rect(top, "met1", heads[0].left, heads[0].bottom, heads[-1].right, heads[0].top)
    np_bar = rect(top, "met2", strips[4].left, mirror_y + BAR, copy["strips"][1].right, mirror_y + 1.0)
    via1(top, strips[4].left, np_bar.bottom, strips[4].right, np_bar.top)
    via1(top, copy["strips"][1].left, np_bar.bottom, copy["strips"][1].right, np_bar.top)

    # ---- IREF: MB2's gate to the bottom edge ----
    head = copy["gates"][0]
    via1(top, head.left, head.bottom, head.right, head.top)
    iref = rect(top, "met2", head.left, 0, head.right, head.top)
    label(top, "met2", "IREF", db.DBox(iref.left, 0, iref.right, 0.5))

    # ---- VBUF: sink gates, mirror output, XCB2's top plate ----
    heads = sink["gates"]
    vbuf_stack = stack(top, db.DBox(sink_right + 0.4, sink_y - 1.4, sink_right + 1.6, sink_y - 0.25), "met1", "met4")
    vbuf = rect(top, "met1", heads[0].left, heads[0].bottom, vbuf_stack.right, heads[0].top)
    output = strips[2]
    riser = rect(top, "met2", output.left, mirror_y + 2.2, output.right, vbuf.top)
    via1(top, output.left, riser.bottom, output.right, output.top)
    via1(top, riser.left, vbuf.bottom, riser.right, vbuf.top)

    cb2 = mim(top, vbuf_stack.right + MIM_CLEAR, cb2_bottom, CB2_SIZE, CB2_SIZE)
    rect(top, "met4", vbuf_stack.left, vbuf_stack.bottom, cb2["top"].left + 1.0, vbuf_stack.top)

    # ---- VSS: sink sources, p-tap and MB2's source into XCB2's bottom plate ----
    sink_sources = strap(top, sink["strips"][0:41:2] + sink["outer"][:1], sink_y + BAR, sink_y + SUPPLY_BAR)
    stack(top, sink_sources, "met2", "met3")
    rect(top, "met3", sink_sources.right, sink_sources.bottom, cb2["bottom"].left + 0.5, row_top - BAR)

    ptap = tap_strip(top, follower_x, ptap_y, vbuf_stack.right - follower_x, "p")
    tab = stack(top, db.DBox(vbuf_stack.left, ptap_y - 0.2, vbuf_stack.right, ptap_y + TAP_WIDTH + 0.2), "met1", "met3")
    rect(top, "met3", tab.right, tab.bottom, cb2["bottom"].left + 0.5, tab.top)
    source = copy["strips"][0]
    rect(top, "met1", source.left, source.top - 0.1, source.right, ptap["met1"].bottom + 0.1)
    plate = cb2["bottom"]
    label(top, "met3", "VSS", db.DBox(plate.left, plate.bottom, plate.right, plate.bottom + 0.5))

    # ---- RFOUT: XCOUT's bottom plate at the top edge ----
    plate = cout["bottom"]
    label(top, "met3", "RFOUT", db.DBox(plate.left, plate.top - 0.5, plate.right, plate.top))

    width = max(cout["bottom"].right, cb2["bottom"].right) + MARGIN
    rect(top, "boundary", 0, 0, width, cout["bottom"].top)
    top.flatten(-1, True)
    return layout, top


if __name__ == "__main__":
    write_gds(*build(), GDS, ROOT)
