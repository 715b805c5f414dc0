* Output Y also drives the gate of a second inverter, so the port is both an input and an output
.subckt output_to_gate A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 yb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
