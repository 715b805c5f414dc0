* AND2 as a NAND2 instance driving an inverter instance; the nand's stack node is internal
.subckt nand2 A B VGND VNB VPB VPWR Y wn=0.65
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A mid VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends
.subckt inv A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt and2 A B VGND VNB VPB VPWR X
X1 A B VGND VNB VPB VPWR n nand2 wn=0.84
X2 n VGND VNB VPB VPWR X inv
.ends
