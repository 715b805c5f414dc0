* D latch on transmission gates: DN passes to m while G is high, fb = !!m passes back while G is low, Q = !m
.subckt tg_latch D G VGND VNB VPB VPWR Q
XPG GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNG GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPD DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XND DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTI m G DN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPTI m GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPS s m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNS s m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPF fb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNF fb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTF m GN fb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPTF m G fb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPQ Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNQ Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
