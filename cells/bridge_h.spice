* bridge_h: Y = !(A&B | C&D | A&E&D | C&E&B), the function of bridge_g in series-parallel form
* Pull-down: A&(B | E&D) | C&(D | E&B), A and C at Y, B and D at VGND.
* Pull-up, its dual: (A | B&(E|D)) & (C | D&(E|B)), the A group at VPWR and the C group at Y.
* Sizes are micrometres (the sky130 models set scale=1u).
.subckt bridge_h A B C D E VGND VNB VPB VPWR Y
XPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB1 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE1 p1 E p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPD1 p1 D p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC2 Y C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPD2 p3 D p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE2 Y E p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB2 Y B p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNE1 n1 E n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND1 n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC2 Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND2 n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNE2 n2 E n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 n4 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
