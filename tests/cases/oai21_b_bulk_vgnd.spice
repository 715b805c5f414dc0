* oai21_b with its NMOS bulks on VGND instead of VNB: no device touches the well port VNB
.subckt oai21_b_bulk_vgnd A1 A2 B1 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN3 Y B1 n1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 n1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
