* Two-stage XNOR2: input inverters, then Y = !((A&BN) | (AN&B)); A and B are non-unate
.subckt xnor2 A B VGND VNB VPB VPWR Y
XPIA AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p1 BN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y AN p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y AN n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
