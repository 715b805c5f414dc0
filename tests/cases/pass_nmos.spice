* Inverter passed to Y through an NMOS gated by EN: Y reaches 1 only through the NMOS
.subckt pass_nmos A EN VGND VNB VPB VPWR Y
XP1 t A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 t A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y EN t VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
