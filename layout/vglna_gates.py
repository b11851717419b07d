# ==============================================================================
# vglna_gates.py    Layout of the gain-bit drivers
# ==============================================================================

from collections import namedtuple
from pathlib import Path

import klayout.db as db

from primitives import (DIFF_END, IMPLANT, TAP_WIDTH, WELL, flipped, label, mos_row, nwell, rect, stack,
                        tap_strip, via1, write_gds)

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "gds" / "vglna_gates.gds"

# ------------------------------------------------------------------------------
# Devices (um)
# ------------------------------------------------------------------------------
# Every device is one finger of its schematic width. The model bins of a
# narrow finger differ enough (a 0.57 um finger of the L = 2.5 pull-up
# leaks 7.7 times the current of the 9.19 um device per um at |Vgs| = 0.9 V)
# that a split would move the timing that the netlist's trims were set on.
# DP2B4 is the one exception: its 16.3 um would hold a p+ diffusion more than
# 15 um from the n-tap (LU.3), so it is two 8.15 um devices in the same wide
# bin, which drive 0.5 % more at full gate voltage. DN2B0's 0.612 um is drawn
# 0.61 on the 5 nm grid.

Device = namedtuple("Device", "name x width length shift left gate right")

BITS = {
    #      DN1    DN2   DN2 L   DP1    DP4    DP2
    4: (6.72, 7.45, 6.13, 9.19, 6.72, 16.3),
    3: (3.36, 3.47, 5.6,  4.43, 3.36, 8.0),
    2: (1.68, 2.04, 5.6,  2.15, 1.68, 4.09),
    1: (0.84, 1.12, 5.6,  1.00, 0.84, 2.12),
    0: (0.42, 0.61, 5.6,  0.42, 0.42, 1.08),
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# One row a bit, GB4 at the bottom and M2's driver at the top, so the outputs
# leave the right edge in the order of the core's gate lines. A row has its
# NMOS over its VSS tap and its PMOS under its VDD tap, gate heads facing a
# channel of met2 tracks between them, and met1 risers from every pad to its
# track. Rows alternate in flip so that neighbours share a tap. The gain pins
# enter at the left edge, VSS rises on a met3 strap at the left and VDD on one
# at the right.
# Every NB node is slow by design, and its inverse (B, NC and GB) couples
# into it twice over. 5 fF of wiring on NB0 moved the 7 to 8 step's envelope
# excursion from 0.63 to 0.84 dB at tt. So the devices stand against the
# channel, not against their taps, which leaves the long runs to the quiet
# source straps. NB takes the track nearest the PMOS, beside B only where B
# ends, and DN2's head and DP2 stand at DN2's left end, so the track is about
# 3 um long.

EDGE_X      = 1.8      # first diffusion from the left edge
GAP         = 0.5      # diffusion to diffusion
RIGHT_GAP   = 2.3      # last diffusion to the right edge
PD_LENGTH   = 8.0
TO_DIFF     = 0.32     # tap to diffusion: poly.6 takes 0.3 from tap to gate
HEAD_REACH  = 0.545    # diffusion edge to the far side of its head's met1
CLEAR       = 0.2      # heads to the channel
TRACK       = 0.32
TRACK_PITCH = 0.6
STRAP       = 1.0
STRAP_X     = 0.3      # strap from the block's edge
MARGIN      = 0.5      # outer taps from the block's bottom and top

LU_REACH    = 14.0     # tallest PMOS under one tap row, within LU.3's 15 um
SHORT       = -0.19    # head of a 0.15 um gate moved off its drain's riser
HEAD_IN     = 0.5      # DN2's head from its gate's left edge, next to NB's other pads


def span(length):
    return 2 * DIFF_END + length


def row_devices(bit):
    dn1, dn2, dn2_length, dp1, dp4, dp2 = BITS[bit]
    b, nb, nc, gb = f"B{bit}", f"NB{bit}", f"NC{bit}", f"GB{bit}"

    pd_x = EDGE_X
    n1_x = pd_x + span(PD_LENGTH) + GAP
    n3_x = n1_x + span(1.6) + GAP
    n2_x = n3_x + span(0.15) + GAP
    nmos = [
        Device(f"PD{bit}",   pd_x, 0.42, PD_LENGTH,  0.0,   "VSS", "VDD", b),
        Device(f"DN1B{bit}", n1_x, dn1,  1.6,        0.0,   "VSS", b,     nb),
        Device(f"DN3B{bit}", n3_x, 0.42, 0.15,       SHORT, "VSS", nb,    nc),
        Device(f"DN2B{bit}", n2_x, dn2,  dn2_length, HEAD_IN - dn2_length / 2, "VSS", nb, gb),
    ]

    # DP1 ends where DN1 ends, DP3 stands over DN3 and DP2's head over DN2's,
    # so that the pads above one another are on one net.
    halves = 2 if dp2 > LU_REACH else 1
    p2_x = [n2_x + DIFF_END + HEAD_IN - (DIFF_END + 0.075 + SHORT) + half * (span(0.15) + GAP)
            for half in range(halves)]
    p4_x = p2_x[-1] + span(0.15) + 0.3
    pmos = [
        Device(f"DP1B{bit}", n1_x + 1.6 - 2.5, dp1, 2.5, 0.0,   "VDD", b,  nb),
        Device(f"DP3B{bit}", n3_x,             0.42, 0.15, SHORT, "VDD", nb, nc),
        Device(f"DP4B{bit}", p4_x,             dp4, 1.2,  0.0,   "VSS", nc, gb),
    ] + [Device(f"DP2B{bit}", x, dp2 / halves, 0.15, SHORT, "VDD", nb, gb) for x in p2_x]
    return nmos, pmos, [gb, nc, b, nb], {b: "left", gb: "right"}


def m2_devices():
    n1_x = EDGE_X
    n2_x = n1_x + span(0.15) + GAP
    nmos = [
        Device("DN1M2", n1_x, 1.0, 0.15, SHORT, "VSS", "VDD", "NM2"),
        Device("DN2M2", n2_x, 1.0, 0.15, SHORT, "VSS", "NM2", "GM2"),
    ]
    pmos = [
        Device("DP1M2", n1_x, 2.0, 0.15, SHORT, "VDD", "VDD", "NM2"),
        Device("DP2M2", n2_x, 2.0, 0.15, SHORT, "VDD", "NM2", "GM2"),
    ]
    return nmos, pmos, ["GM2", "NM2"], {"GM2": "right"}


def row_height(nmos, pmos, tracks):
    channel = (len(tracks) - 1) * TRACK_PITCH + TRACK
    return (2 * (TAP_WIDTH / 2 + TO_DIFF + HEAD_REACH + CLEAR) + channel
            + max(device.width for device in nmos) + max(device.width for device in pmos))


# ------------------------------------------------------------------------------
# One driver row, VSS tap centre at y = 0 and VDD tap centre at y = height
# ------------------------------------------------------------------------------

def draw_row(cell, nmos, pmos, tracks, pins, width):
    height = row_height(nmos, pmos, tracks)
    n_bottom = TAP_WIDTH / 2 + TO_DIFF
    p_top = height - n_bottom
    n_high = max(device.width for device in nmos)
    n_top = n_bottom + n_high
    p_low = p_top - max(device.width for device in pmos)

    channel = n_top + HEAD_REACH + CLEAR
    wires = {net: db.DBox(0, channel + index * TRACK_PITCH, 0, channel + index * TRACK_PITCH + TRACK)
             for index, net in enumerate(tracks)}
    spans = {net: [] for net in tracks}

    # NMOS heads up, PMOS heads down
    devices = []
    for device in nmos:
        drawn = flipped(cell, n_top, lambda part, device=device: mos_row(
            part, device.x, 0, device.width, 1, device.length, "n", head_shift=device.shift, implant=False))
        devices.append((device, drawn, "n"))
    for device in pmos:
        drawn = mos_row(cell, device.x, p_low, device.width, 1, device.length, "p",
                        head_shift=device.shift, implant=False)
        devices.append((device, drawn, "p"))

    # pads to rails and tracks
    for device, drawn, kind in devices:
        pads = [(device.left, drawn["strips"][0]), (device.gate, drawn["gates"][0]),
                (device.right, drawn["strips"][1])]
        for net, pad in pads:
            if net in ("VSS", "VDD"):
                # An NMOS gate on VDD or a PMOS strip on VSS crosses the whole row.
                if net == "VSS":
                    rect(cell, "met1", pad.left, 0, pad.right, pad.top - 0.1)
                else:
                    rect(cell, "met1", pad.left, pad.bottom + 0.1, pad.right, height)
                continue
            track = wires[net]
            if kind == "n":
                rect(cell, "met1", pad.left, pad.top - 0.1, pad.right, track.top)
            else:
                rect(cell, "met1", pad.left, track.bottom, pad.right, pad.bottom + 0.1)
            via1(cell, pad.left, track.bottom, pad.right, track.top)
            spans[net] += [pad.left - 0.1, pad.right + 0.1]

    for net, track in wires.items():
        left, right = min(spans[net]), max(spans[net])
        side = pins.get(net)
        if side == "left":
            left = 0
        elif side == "right":
            right = width
        wire = rect(cell, "met2", left, track.bottom, right, track.top)
        if side:
            edge = left if side == "left" else right - 0.5
            label(cell, "met2", net, db.DBox(edge, wire.bottom, edge + 0.5, wire.top))

    # select layers over each half, n-well up past the VDD tap
    first = min(device.x for device in nmos)
    last = max(drawn["diff"].right for device, drawn, kind in devices if kind == "n")
    rect(cell, "nsdm", first - IMPLANT, n_bottom - IMPLANT, last + IMPLANT, n_top + IMPLANT)
    first = min(device.x for device in pmos)
    last = max(drawn["diff"].right for device, drawn, kind in devices if kind == "p")
    rect(cell, "psdm", first - IMPLANT, p_low - IMPLANT, last + IMPLANT, p_top + IMPLANT)
    nwell(cell, db.DBox(0, p_low - WELL, width, height + TAP_WIDTH / 2 + WELL))
    return height


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vglna_gates")

    rows = [row_devices(bit) for bit in (4, 3, 2, 1, 0)] + [m2_devices()]
    width = max(max(device.x + span(device.length) for device in nmos + pmos)
                for nmos, pmos, _, _ in rows) + RIGHT_GAP

    # rows upward from GB4, every other one upside down; rails[i] is the tap centre under row i
    base = MARGIN + TAP_WIDTH / 2
    rails = [base]
    for index, (nmos, pmos, tracks, pins) in enumerate(rows):
        height = row_height(nmos, pmos, tracks)
        if index % 2:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, rails[-1] + height))
        else:
            trans = db.DTrans(db.DVector(0, rails[-1]))
        part = layout.create_cell(f"vglna_gates_row{index}")
        draw_row(part, nmos, pmos, tracks, pins, width)
        top.insert(db.DCellInstArray(part.cell_index(), trans))
        rails.append(rails[-1] + height)
    block_height = rails[-1] + TAP_WIDTH / 2 + MARGIN

    # taps on the row boundaries, VSS on even ones
    vss_strap = db.DBox(STRAP_X, 0, STRAP_X + STRAP, block_height)
    vdd_strap = db.DBox(width - STRAP_X - STRAP, 0, width - STRAP_X, block_height)
    for index, centre in enumerate(rails):
        vss = index % 2 == 0
        tap = tap_strip(top, 0.2, centre - TAP_WIDTH / 2, width - 0.4, "p" if vss else "n")
        strap = vss_strap if vss else vdd_strap
        stack(top, db.DBox(strap.left, centre - 0.3, strap.right, centre + 0.3), "met1", "met3")

    # supply straps
    for net, strap in (("VSS", vss_strap), ("VDD", vdd_strap)):
        rect(top, "met3", strap)
        label(top, "met3", net, db.DBox(strap.left, block_height - 0.5, strap.right, block_height))

    rect(top, "boundary", 0, 0, width, block_height)
    top.flatten(-1, True)
    return layout, top


if __name__ == "__main__":
    write_gds(*build(), GDS, ROOT)
