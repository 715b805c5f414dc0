* An inner three-state inverter drives the gates of the output inverter: t is Z while EN is low
.subckt floating_enable A EN VGND VNB VPB VPWR Y
XPB EN_B EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNB EN_B EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE t EN_B up VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNE t EN down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPY Y t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNY Y t VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
