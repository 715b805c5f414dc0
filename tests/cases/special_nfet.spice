* NAND2 whose lower stack device XN2 is the kit's special_nfet_01v8; special_nfet_twin.spice has nfet_01v8 there
.subckt special_nfet A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
.ends
