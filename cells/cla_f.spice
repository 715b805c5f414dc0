* cla_f: OUT = !(G2 | P2&(G1 | P1&(G0 | P0&C0)))
* The nested groups sit at OUT in both planes.
* Pull-down: G2 beside the G1 group at OUT in series with P2 at VGND (and so on inward).
* Pull-up: G2 at VPWR in series with the group P2 | G1&(...), which sits at OUT (and so on inward).
* Sizes are micrometres (the sky130 models set scale=1u).
.subckt cla_f C0 G0 G1 G2 P0 P1 P2 VGND VNB VPB VPWR OUT
XPG2 u1 G2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPP2 OUT P2 u1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG1 u2 G1 u1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPP1 OUT P1 u2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG0 u3 G0 u2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPP0 OUT P0 u3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC0 OUT C0 u3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNG2 OUT G2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNG1 OUT G1 d1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNP2 d1 P2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNG0 OUT G0 d2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNP1 d2 P1 d1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC0 OUT C0 d3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNP0 d3 P0 d2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
