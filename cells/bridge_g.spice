* bridge_g: Y = !(A&B | C&D | A&E&D | C&E&B)
* Pull-down: the five-device bridge (A Y-n1, B n1-VGND, C Y-n2, D n2-VGND, E n1-n2).
* Pull-up: its dual bridge (A VPWR-p1, C p1-Y, B VPWR-p2, D p2-Y, E p1-p2).
* Sizes are micrometres (the sky130 models set scale=1u).
.subckt bridge_g A B C D E VGND VNB VPB VPWR Y
XPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC Y C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPD Y D p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE p1 E p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNE n1 E n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
