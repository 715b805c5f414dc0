* Three-state inverter with its enable tied off inside: XT holds en low, and XPE and XNE never conduct
.subckt always_z A VGND VNB VPB VPWR Z
XT en VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB en_b en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNB en_b en VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPE Z en_b up VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNE Z en down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
