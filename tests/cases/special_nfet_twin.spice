* NAND2 on nfet_01v8 only, the twin of special_nfet.spice
.subckt special_nfet_twin A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
