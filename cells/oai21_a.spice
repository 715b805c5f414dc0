* oai21_a: Y = !((A1+A2)&B1)
* Pull-down A1||A2 at Y and B1 at VGND; pull-up A1-A2 series beside B1.
* Sizes are micrometres (the sky130 models set scale=1u).
.subckt oai21_a A1 A2 B1 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
