* einv_own: three-state inverter, Z = !A while EN is high
* Output stack VPWR - P(A) - P(EN_B) - Z - N(EN) - N(A) - VGND; EN_B comes from an inner inverter.
* Sizes are micrometres (the sky130 models set scale=1u).
.subckt einv_own A EN VGND VNB VPB VPWR Z
XPB EN_B EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNB EN_B EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE Z EN_B up VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNE Z EN down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
