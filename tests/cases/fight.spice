* Y is pulled up while B is low and pulled down while A is high: A=1 B=0 is a fight
.subckt fight A B VGND VNB VPB VPWR Y
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
