* Three-state inverter with an active-low enable: Z = !A while TE_B is low; TE comes from an inner inverter
* Z stack: VPWR - P(A) - P(TE_B) - Z - N(TE) - N(A) - VGND
.subckt einvn A TE_B VGND VNB VPB VPWR Z
XPT TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNT TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE Z TE_B up VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNE Z TE down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
