* Cross-coupled NAND2 pair (SR latch) on inner nets state and state_b, buffered to Q by an inverter
.subckt sr_latch S_N R_N VGND VNB VPB VPWR Q
XP1 state S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 state state_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 state S_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 m1 state_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 state_b R_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 state_b state VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN3 state_b R_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 m2 state VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 Q state VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN5 Q state VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
