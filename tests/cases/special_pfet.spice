* NOR2 whose upper stack device XP1 is the kit's special_pfet_01v8_hvt; special_pfet_twin.spice has pfet_01v8_hvt there
.subckt special_pfet A B VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.42 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
