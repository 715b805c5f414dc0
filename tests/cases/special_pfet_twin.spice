* NOR2 on pfet_01v8_hvt only, the twin of special_pfet.spice
.subckt special_pfet_twin A B VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
