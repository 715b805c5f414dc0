* NOR16: 16 parallel NMOS to VGND, 16 series PMOS from VPWR
.subckt nor16 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 VGND VNB VPB VPWR Y
XN0 Y A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y A4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 Y A5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 Y A6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 Y A7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8 Y A8 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN9 Y A9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN10 Y A10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN11 Y A11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN12 Y A12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN13 Y A13 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN14 Y A14 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN15 Y A15 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 p2 A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p3 A2 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 p4 A3 p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 p5 A4 p4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 p6 A5 p5 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP6 p7 A6 p6 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 p8 A7 p7 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8 p9 A8 p8 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP9 p10 A9 p9 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP10 p11 A10 p10 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP11 p12 A11 p11 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP12 p13 A12 p12 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP13 p14 A13 p13 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP14 p15 A14 p14 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP15 Y A15 p15 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
