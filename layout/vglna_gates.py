# ==============================================================================
# vglna_gates.py    Layout of the unit line drivers
# ==============================================================================

import math
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from primitives import (DIFF_END, IMPLANT, TAP_WIDTH, WELL, flipped, label, mos_row, nwell, rect, stack,
                        tap_strip, via1, write_gds)

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "gds" / "vglna_gates.gds"

# ------------------------------------------------------------------------------
# Unit driver sizes (um), as in circuit/vglna_gates.spice
# ------------------------------------------------------------------------------
# Every device is one finger of its schematic width, snapped to the 5 nm grid
# (DN2's 0.612 is drawn 0.61). The model bins of a narrow finger differ enough
# (a 0.57 um finger of an L = 2.5 pull-up leaks 7.7 times the current per um
# of a 9.19 um device at |Vgs| = 0.9 V) that a split would move the timing
# that the netlist's trims were set on.

UNIT = {
    #        width   length
    "DN1": (0.42,  4.0),      # first stage down
    "DP1": (0.42,  2.5),      # first stage up
    "DN2": (0.612, 5.6),      # output down
    "DP2": (0.5,   0.15),     # output up
}

M2_DRIVER = {
    "DN1": (1.0, 0.15),
    "DP1": (2.0, 0.15),
    "DN2": (1.0, 0.15),
    "DP2": (2.0, 0.15),
}

PULL_DOWN = (0.42, 8.0)
UNITS     = 31

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# One cell is drawn for a unit driver and placed 31 times in a column, U00 at
# the bottom, every other one upside down so that neighbours share a tap. M2's
# driver stands on top, then the five pull-downs, two rows a pair. Outputs
# leave the right edge in the order of the core's gate lines and the U and B
# inputs enter at the left. VSS rises on a met3 strap at the left and VDD on
# one at the right.
# A unit has its NMOS over its VSS tap and its PMOS under its VDD tap, gate
# heads facing a channel of two met2 tracks: U and GU end to end nearest the
# NMOS, then NU nearest the PMOS. NU is slow by design, and its inverse
# couples into it: in the previous generation 5 fF of wiring on the bit-0 NB
# node moved a code step's envelope excursion from 0.63 to 0.84 dB at tt. So
# the devices stand against the channel and leave the long runs to the quiet
# source straps, DP1 ends where DN1 ends and DP2's head stands over DN2's.
# NU's track is short, with U and GU beside it only at its ends.

EDGE_X      = 1.0      # leftmost diffusion from the left edge
GAP         = 0.5      # diffusion to diffusion
RIGHT_GAP   = 1.0      # last diffusion to the right edge
TO_DIFF     = 0.32     # tap to diffusion: poly.6 takes 0.3 from tap to gate
HEAD_REACH  = 0.545    # diffusion edge to the far side of its head's met1
CLEAR       = 0.2      # heads to the channel
TRACK       = 0.32
TRACK_PITCH = 0.6
STRAP       = 1.0
STRAP_X     = 0.3      # strap from the block's edge
MARGIN      = 0.5      # outer taps from the block's edges
INPUT_X     = 1.6      # start of a unit's U track, right of the VSS strap
STUB        = 0.3      # input stub's overlap onto the U track
PAD         = 0.4      # met2 under a via2 on a track

SHORT       = -0.19    # head of a 0.15 um gate moved off its drain's riser
HEAD_IN     = 0.5      # DN2's head from its gate's left edge, next to NU's other pads

Device = namedtuple("Device", "name x width length shift left gate right")


def snap(value):
    return round(value / 0.005) * 0.005


def span(length):
    return 2 * DIFF_END + length


def head_shift(length):
    return SHORT if length < 0.3 else 0.0


# ------------------------------------------------------------------------------
# Rows: devices, channel tracks from the bottom half up, and track ends
# ------------------------------------------------------------------------------
# A row is a tuple (bottom devices, top devices, rails, tracks, ends). The
# bottom devices stand on the bottom rail's tap with their heads up, and the
# top ones hang under the top rail's tap with their heads down. A track can
# hold several nets end to end, and ends[net] is the x to which a net's track
# runs on past its pads (math.inf for the right edge).

def unit_row():
    size = {name: (snap(w), snap(l)) for name, (w, l) in UNIT.items()}
    (dn1_w, dn1_l), (dp1_w, dp1_l) = size["DN1"], size["DP1"]
    (dn2_w, dn2_l), (dp2_w, dp2_l) = size["DN2"], size["DP2"]

    n1_x = EDGE_X + max(0.0, dp1_l - dn1_l)
    n2_x = n1_x + span(dn1_l) + GAP
    nmos = [
        Device("DN1", n1_x, dn1_w, dn1_l, head_shift(dn1_l), "VSS", "U", "NU"),
        Device("DN2", n2_x, dn2_w, dn2_l, HEAD_IN - dn2_l / 2, "VSS", "NU", "GU"),
    ]

    # DP1 ends where DN1 ends and DP2's head stands over DN2's, so that the
    # pads above one another are on one net
    p2_x = n2_x + DIFF_END + HEAD_IN - (DIFF_END + dp2_l / 2 + head_shift(dp2_l))
    pmos = [
        Device("DP1", n1_x + dn1_l - dp1_l, dp1_w, dp1_l, head_shift(dp1_l), "VDD", "U", "NU"),
        Device("DP2", p2_x, dp2_w, dp2_l, head_shift(dp2_l), "VDD", "NU", "GU"),
    ]
    return nmos, pmos, ("VSS", "VDD"), [["U", "GU"], ["NU"]], {"U": INPUT_X, "GU": math.inf}


def m2_row():
    size = {name: (snap(w), snap(l)) for name, (w, l) in M2_DRIVER.items()}
    n1_x = EDGE_X
    n2_x = n1_x + span(size["DN1"][1]) + GAP
    nmos = [
        Device("DN1M2", n1_x, *size["DN1"], head_shift(size["DN1"][1]), "VSS", "VDD", "NM2"),
        Device("DN2M2", n2_x, *size["DN2"], head_shift(size["DN2"][1]), "VSS", "NM2", "GM2"),
    ]
    pmos = [
        Device("DP1M2", n1_x, *size["DP1"], head_shift(size["DP1"][1]), "VDD", "VDD", "NM2"),
        Device("DP2M2", n2_x, *size["DP2"], head_shift(size["DP2"][1]), "VDD", "NM2", "GM2"),
    ]
    return nmos, pmos, ("VSS", "VDD"), [["GM2"], ["NM2"]], {"GM2": math.inf}


def pull_down_row(bits):
    """One or two pull-downs on VSS taps, drains at the left and gates on a VDD track."""
    w, l = (snap(value) for value in PULL_DOWN)
    halves = [[Device(f"PD{bit}", EDGE_X, w, l, 0.0, f"B{bit}", "VDD", "VSS")] for bit in bits]
    tracks = [[f"B{bit}"] for bit in bits]
    tracks[0].append("VDD")
    ends = {f"B{bit}": 0.0 for bit in bits}
    ends["VDD"] = math.inf
    return halves[0], halves[1] if len(halves) > 1 else [], ("VSS", "VSS"), tracks, ends


def side_height(devices):
    if not devices:
        return CLEAR
    return TAP_WIDTH / 2 + TO_DIFF + max(device.width for device in devices) + HEAD_REACH + CLEAR


def channel_height(tracks):
    return (len(tracks) - 1) * TRACK_PITCH + TRACK


def row_height(row):
    bottom, top, _, tracks, _ = row
    return side_height(bottom) + channel_height(tracks) + side_height(top)


def row_width(row):
    bottom, top, _, _, _ = row
    return max(device.x + span(device.length) for device in bottom + top) + RIGHT_GAP


# ------------------------------------------------------------------------------
# One row, bottom tap centre at y = 0 and top tap centre at y = height
# ------------------------------------------------------------------------------

def draw_row(cell, row, width):
    bottom, top, (bottom_rail, top_rail), tracks, ends = row
    height = row_height(row)
    implants = {"n": "nsdm", "p": "psdm"}

    channel = side_height(bottom)
    wires = {}
    for index, nets in enumerate(tracks):
        low = channel + index * TRACK_PITCH
        for net in nets:
            wires[net] = db.DBox(0, low, 0, low + TRACK)
    spans = {net: [] for net in wires}

    # bottom half heads up, top half heads down
    bottom_edge = TAP_WIDTH / 2 + TO_DIFF
    top_edge = height - bottom_edge
    devices = []
    if bottom:
        n_top = bottom_edge + max(device.width for device in bottom)
        for device in bottom:
            drawn = flipped(cell, n_top, lambda part, device=device: mos_row(
                part, device.x, 0, device.width, 1, device.length, kind_of(device, bottom_rail),
                head_shift=device.shift, implant=False))
            devices.append((device, drawn, "bottom"))
    if top:
        p_low = top_edge - max(device.width for device in top)
        for device in top:
            drawn = mos_row(cell, device.x, p_low, device.width, 1, device.length, kind_of(device, top_rail),
                            head_shift=device.shift, implant=False)
            devices.append((device, drawn, "top"))

    # pads to rails and tracks
    for device, drawn, half in devices:
        pads = [(device.left, drawn["strips"][0]), (device.gate, drawn["gates"][0]),
                (device.right, drawn["strips"][1])]
        for net, pad in pads:
            # A pad on the other half's rail crosses the whole row.
            own = bottom_rail if half == "bottom" else top_rail
            toward = half if net == own else {bottom_rail: "bottom", top_rail: "top"}.get(net)
            if toward == "bottom":
                rect(cell, "met1", pad.left, 0, pad.right, pad.top - 0.1)
                continue
            if toward == "top":
                rect(cell, "met1", pad.left, pad.bottom + 0.1, pad.right, height)
                continue
            track = wires[net]
            if half == "bottom":
                rect(cell, "met1", pad.left, pad.top - 0.1, pad.right, track.top)
            else:
                rect(cell, "met1", pad.left, track.bottom, pad.right, pad.bottom + 0.1)
            via1(cell, pad.left, track.bottom, pad.right, track.top)
            spans[net] += [pad.left - 0.1, pad.right + 0.1]

    boxes = {}
    for net, track in wires.items():
        left, right = min(spans[net]), max(spans[net])
        if net in ends:
            reach = min(ends[net], width)
            left, right = min(left, reach), max(right, reach)
        boxes[net] = rect(cell, "met2", left, track.bottom, right, track.top)

    # nets sharing a track must stay apart
    for nets in tracks:
        for first in nets:
            for second in nets:
                if first < second and boxes[first].enlarged(0.14, 0).overlaps(boxes[second]):
                    raise ValueError(f"{first} and {second} overlap on their track")

    # select layers over each half, n-well over a PMOS half and past its tap
    for devices_of_half, half in ((bottom, "bottom"), (top, "top")):
        if not devices_of_half:
            continue
        drawn_half = [drawn for device, drawn, where in devices if where == half]
        diffusion = drawn_half[0]["diff"]
        for drawn in drawn_half[1:]:
            diffusion = diffusion + drawn["diff"]
        kind = kind_of(devices_of_half[0], bottom_rail if half == "bottom" else top_rail)
        rect(cell, implants[kind], diffusion.enlarged(IMPLANT, IMPLANT))
        if kind == "p":
            nwell(cell, db.DBox(0, diffusion.bottom - WELL, width, height + TAP_WIDTH / 2 + WELL))
    return boxes


def kind_of(device, rail):
    return "p" if rail == "VDD" else "n"


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vglna_gates")

    # one cell for each kind of row
    # The middle pull-down pair is placed upside down, so its bottom half holds
    # B1 and the gain pins run B4 to B0 up the left edge.
    kinds = [("unit", unit_row()), ("m2", m2_row()), ("pd43", pull_down_row((4, 3))),
             ("pd12", pull_down_row((1, 2))), ("pd0", pull_down_row((0,)))]
    width = math.ceil(max(row_width(row) for _, row in kinds) * 100 - 1e-6) / 100
    cells = {}
    for name, row in kinds:
        cell = layout.create_cell(f"vglna_gates_{name}")
        boxes = draw_row(cell, row, width)
        cell.flatten(-1, True)
        cells[name] = (cell, boxes, row)
    rows = [cells["unit"]] * UNITS + [cells[name] for name in ("m2", "pd43", "pd12", "pd0")]

    # every other row upside down, so that each tap is shared; rails[i] is the tap centre under row i
    base = MARGIN + TAP_WIDTH / 2
    rails = [base]
    _, _, first_row = rows[0]
    rail_nets = [first_row[2][0]]
    placed = []
    for index, (cell, boxes, row) in enumerate(rows):
        height = row_height(row)
        bottom, upper, (bottom_rail, top_rail), _, _ = row
        if index % 2:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, rails[-1] + height))
            low_net, high_net, high_devices = top_rail, bottom_rail, bottom
        else:
            trans = db.DTrans(db.DVector(0, rails[-1]))
            low_net, high_net, high_devices = bottom_rail, top_rail, upper
        if rail_nets[-1] != low_net:
            raise ValueError(f"row {index} meets a {rail_nets[-1]} tap with {low_net}")
        rail_nets.append(high_net if high_devices else None)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed.append({net: trans * box for net, box in boxes.items()})
        rails.append(rails[-1] + height)
    block_height = round(rails[-1] + (TAP_WIDTH / 2 + MARGIN if rail_nets[-1] else 0.0), 2)

    # taps on the row boundaries
    vss_strap = db.DBox(STRAP_X, 0, STRAP_X + STRAP, block_height)
    vdd_strap = db.DBox(width - STRAP_X - STRAP, 0, width - STRAP_X, block_height)
    for centre, net in zip(rails, rail_nets):
        if net is None:
            continue
        tap_strip(top, 0.2, centre - TAP_WIDTH / 2, width - 0.4, "p" if net == "VSS" else "n")
        strap = vss_strap if net == "VSS" else vdd_strap
        stack(top, db.DBox(strap.left, centre - 0.3, strap.right, centre + 0.3), "met1", "met3")

    # unit inputs and outputs
    # A unit's U track stops right of the VSS strap, and the top cell brings
    # each input in under the strap on a stub that carries its label.
    for unit_index in range(UNITS):
        boxes = placed[unit_index]
        name = f"{unit_index:02d}"
        track = boxes["U"]
        stub = rect(top, "met2", 0, track.bottom, INPUT_X + STUB, track.top)
        label(top, "met2", f"U{name}", db.DBox(0, stub.bottom, 0.5, stub.top))
        track = boxes["GU"]
        label(top, "met2", f"GU{name}", db.DBox(width - 0.5, track.bottom, width, track.top))

    # M2's output, gain pins and the pull-downs' gate tracks
    for boxes in placed[UNITS:]:
        for net, track in boxes.items():
            if net == "GM2":
                label(top, "met2", net, db.DBox(width - 0.5, track.bottom, width, track.top))
            elif net.startswith("B"):
                label(top, "met2", net, db.DBox(0, track.bottom, 0.5, track.top))
            elif net == "VDD":
                centre = track.center().y
                stack(top, db.DBox(vdd_strap.left, centre - PAD / 2, vdd_strap.right, centre + PAD / 2),
                      "met2", "met3")

    # supply straps
    for net, strap in (("VSS", vss_strap), ("VDD", vdd_strap)):
        rect(top, "met3", strap)
        label(top, "met3", net, db.DBox(strap.left, block_height - 0.5, strap.right, block_height))

    rect(top, "boundary", 0, 0, width, block_height)
    return layout, top


if __name__ == "__main__":
    write_gds(*build(), GDS, ROOT)
