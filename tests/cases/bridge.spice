* Y = !(A&B | C&D | A&E&D | C&E&B) with a five-device bridge in each plane
* Pull-down: A Y-n1, C Y-n2, E n1-n2, B n1-VGND, D n2-VGND
* Pull-up (the dual bridge): A VPWR-p1, B VPWR-p2, E p1-p2, C p1-Y, D p2-Y
.subckt bridge A B C D E VGND VNB VPB VPWR Y
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNE n1 E n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE p1 E p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC Y C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPD Y D p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
