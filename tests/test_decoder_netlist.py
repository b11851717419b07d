# =============================================================================
# tests/test_decoder_netlist.py : checks of the decoder's netlist generator
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("netlist", ROOT / "logic" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)

CELLS = """* cells of the test
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB
+ VPWR Y
X0 Y A n VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
"""


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "cells.spice"
    path.write_text(CELLS)
    return netlist.read_cells(path)


def module(body, lines=range(31)):
    """A decoder whose lines are each buffered from B0, then BODY."""
    buffers = "\n".join(
        f" sky130_fd_sc_hd__buf_1 line{line} (.A(b[0]), .X(u[{line}]));" for line in lines)
    return f"""module vglna_decoder (b, u);
 input [4:0] b;
 output [30:0] u;
 wire n1;
{buffers}
{body}
endmodule
"""


def cell_lines(text):
    return [line for line in text.splitlines() if line.startswith(("X", "V"))]


def test_ports_in_order(cells):
    text = netlist.convert(module(""), cells)
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    expected = ["B4", "B3", "B2", "B1", "B0"] + [f"U{line:02d}" for line in range(30, -1, -1)]
    assert subckt.split() == [".subckt", "vglna_decoder", *expected, "VDD", "VSS"]


def test_pins_follow_the_cell_and_supplies_map(cells):
    body = " sky130_fd_sc_hd__nand2_1 g1 (.Y(n1), .B(b[2]), .A(b[1]));"
    text = netlist.convert(module(body), cells)
    assert "Xg1 B1 B2 VSS VSS VDD VDD n1 sky130_fd_sc_hd__nand2_1" in cell_lines(text)
    assert "Xline7 B0 VSS VSS VDD VDD U07 sky130_fd_sc_hd__buf_1" in cell_lines(text)


def test_physical_cells_dropped_and_named(cells):
    body = (" sky130_fd_sc_hd__fill_1 f1 ();\n sky130_fd_sc_hd__fill_1 f2 ();\n"
            " sky130_fd_sc_hd__tapvpwrvgnd_1 t1 ();\n sky130_fd_sc_hd__decap_3 d1 ();")
    text = netlist.convert(module(body), cells)
    assert not any(line.startswith(("Xf", "Xt", "Xd")) for line in text.splitlines())
    header = " ".join(line for line in text.splitlines() if line.startswith("*"))
    assert "decap_3 1" in header and "fill_1 2" in header and "tapvpwrvgnd_1 1" in header


def test_assigns_and_constants(cells):
    body = """ assign u[15] = b[4];
 assign u[30] = 1'b0;
 assign n1 = u[3];
 sky130_fd_sc_hd__nand2_1 g1 (.A(n1), .B(1'b1), .Y(u[29]));
 sky130_fd_sc_hd__conb_1 tie (.LO(u[28]));"""
    lines = [line for line in range(31) if line not in (15, 28, 29, 30)]
    text = netlist.convert(module(body, lines), cells)
    assert "VTIE_U15 U15 B4 0" in cell_lines(text)
    assert "VTIE_U30 U30 VSS 0" in cell_lines(text)
    assert "Xg1 U03 VDD VSS VSS VDD VDD U29 sky130_fd_sc_hd__nand2_1" in cell_lines(text)
    assert "Xtie VSS VSS VDD VDD open_tie_HI U28 sky130_fd_sc_hd__conb_1" in cell_lines(text)


def test_same_text_twice(cells):
    body = " sky130_fd_sc_hd__nand2_1 g1 (.A(b[1]), .B(b[2]), .Y(n1));"
    assert netlist.convert(module(body), cells) == netlist.convert(module(body), cells)


@pytest.mark.parametrize("body, message", [
    (" sky130_fd_sc_hd__xor2_1 g1 (.A(b[1]), .B(b[2]), .X(n1));", "not in the kit"),
    (" sky130_fd_sc_hd__nand2_1 g1 (.A(b[1]), .Y(n1));", "input B"),
    (" sky130_fd_sc_hd__nand2_1 g1 (.A(b[1]), .B(1'bx), .Y(n1));", "unknown constant"),
])
def test_refused(cells, body, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.convert(module(body), cells)


def test_undriven_line_refused(cells):
    with pytest.raises(netlist.NetlistError, match="U05 is driven by no cell"):
        netlist.convert(module("", [line for line in range(31) if line != 5]), cells)
