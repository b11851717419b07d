* Stand-in decoder netlist (yosys and abc on the tt Liberty), replaced by the flow's netlist
.subckt vglna_decoder B4 B3 B2 B1 B0 U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U09 U08 U07 U06 U05 U04 U03 U02 U01 U00 VDD VSS
X0 B4 VSS VSS VDD VDD _00_ sky130_fd_sc_hd__clkinv_1
X1 B4 B3 VSS VSS VDD VDD _01_ sky130_fd_sc_hd__nand2_1
X2 _01_ VSS VSS VDD VDD U23 sky130_fd_sc_hd__clkinv_1
X3 B3 B2 VSS VSS VDD VDD _02_ sky130_fd_sc_hd__nand2_1
X4 B4 B3 B2 VSS VSS VDD VDD _03_ sky130_fd_sc_hd__nand3_1
X5 _03_ VSS VSS VDD VDD U27 sky130_fd_sc_hd__clkinv_1
X6 B1 B2 VSS VSS VDD VDD _04_ sky130_fd_sc_hd__nand2_1
X7 _01_ _04_ VSS VSS VDD VDD U29 sky130_fd_sc_hd__nor2_1
X8 B1 B0 VSS VSS VDD VDD _05_ sky130_fd_sc_hd__nand2_1
X9 _03_ _05_ VSS VSS VDD VDD U30 sky130_fd_sc_hd__nor2_1
X10 B1 B0 B2 VSS VSS VDD VDD _06_ sky130_fd_sc_hd__o21ai_0
X11 _01_ _06_ VSS VSS VDD VDD U28 sky130_fd_sc_hd__nor2_1
X12 _01_ _05_ _03_ VSS VSS VDD VDD U26 sky130_fd_sc_hd__o21ai_0
X13 B1 B2 VSS VSS VDD VDD _07_ sky130_fd_sc_hd__nor2_1
X14 _01_ _07_ VSS VSS VDD VDD U25 sky130_fd_sc_hd__nor2_1
X15 B1 B2 B0 VSS VSS VDD VDD _08_ sky130_fd_sc_hd__nor3_1
X16 _01_ _08_ VSS VSS VDD VDD U24 sky130_fd_sc_hd__nor2_1
X17 B3 B2 B4 VSS VSS VDD VDD _09_ sky130_fd_sc_hd__o21ai_0
X18 _09_ VSS VSS VDD VDD U19 sky130_fd_sc_hd__clkinv_1
X19 B1 B0 B3 VSS VSS VDD VDD _10_ sky130_fd_sc_hd__a21oi_1
X20 _09_ _10_ VSS VSS VDD VDD U22 sky130_fd_sc_hd__nor2_1
X21 _00_ _04_ _01_ VSS VSS VDD VDD U21 sky130_fd_sc_hd__o21ai_0
X22 _00_ _06_ _01_ VSS VSS VDD VDD U20 sky130_fd_sc_hd__o21ai_0
X23 _00_ _05_ _09_ VSS VSS VDD VDD U18 sky130_fd_sc_hd__o21ai_0
X24 _00_ _07_ _01_ VSS VSS VDD VDD U17 sky130_fd_sc_hd__o21ai_0
X25 _00_ _08_ _01_ VSS VSS VDD VDD U16 sky130_fd_sc_hd__o21ai_0
X26 B4 B3 VSS VSS VDD VDD _11_ sky130_fd_sc_hd__nor2_1
X27 _11_ VSS VSS VDD VDD U07 sky130_fd_sc_hd__clkinv_1
X28 _00_ _04_ _11_ VSS VSS VDD VDD U13 sky130_fd_sc_hd__a21oi_1
X29 B3 B2 B4 VSS VSS VDD VDD _12_ sky130_fd_sc_hd__a21oi_1
X30 _12_ VSS VSS VDD VDD U11 sky130_fd_sc_hd__clkinv_1
X31 B1 B0 B4 VSS VSS VDD VDD _13_ sky130_fd_sc_hd__a21oi_1
X32 _12_ _13_ VSS VSS VDD VDD U14 sky130_fd_sc_hd__nor2_1
X33 B4 B1 B0 VSS VSS VDD VDD _14_ sky130_fd_sc_hd__nor3_1
X34 _12_ _14_ VSS VSS VDD VDD U12 sky130_fd_sc_hd__nor2_1
X35 _11_ _13_ _02_ VSS VSS VDD VDD U10 sky130_fd_sc_hd__o21ai_0
X36 _00_ _07_ _11_ VSS VSS VDD VDD U09 sky130_fd_sc_hd__a21oi_1
X37 _11_ _14_ _02_ VSS VSS VDD VDD U08 sky130_fd_sc_hd__o21ai_0
X38 B4 B3 B2 VSS VSS VDD VDD _15_ sky130_fd_sc_hd__nor3_1
X39 _15_ VSS VSS VDD VDD U03 sky130_fd_sc_hd__clkinv_1
X40 _05_ _11_ _15_ VSS VSS VDD VDD U06 sky130_fd_sc_hd__a21oi_1
X41 _04_ _11_ VSS VSS VDD VDD U05 sky130_fd_sc_hd__nand2_1
X42 _06_ _11_ VSS VSS VDD VDD U04 sky130_fd_sc_hd__nand2_1
X43 _05_ _15_ VSS VSS VDD VDD U02 sky130_fd_sc_hd__nand2_1
X44 _07_ _11_ VSS VSS VDD VDD U01 sky130_fd_sc_hd__nand2_1
X45 _08_ _11_ VSS VSS VDD VDD U00 sky130_fd_sc_hd__nand2_1
RU15 U15 B4 1m
.ends vglna_decoder
