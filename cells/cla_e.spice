* cla_e: OUT = !(G2 | P2&(G1 | P1&(G0 | P0&C0)))
* The nested groups sit at the rails in both planes.
* Pull-down: G2 beside P2 in series with the G1 group, which sits at VGND (and so on inward).
* Pull-up: G2 at OUT in series with the group P2 | G1&(...), which sits at VPWR (and so on inward).
* Sizes are micrometres (the sky130 models set scale=1u).
.subckt cla_e C0 G0 G1 G2 P0 P1 P2 VGND VNB VPB VPWR OUT
XPG2 OUT G2 u1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPP2 u1 P2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG1 u1 G1 u2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPP1 u2 P1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPG0 u2 G0 u3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPP0 u3 P0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC0 u3 C0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNG2 OUT G2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNP2 OUT P2 d1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNG1 d1 G1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNP1 d1 P1 d2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNG0 d2 G0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNP0 d2 P0 d3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC0 d3 C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
