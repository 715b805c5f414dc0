* Transmission-gate XOR2: BN and BB = !BN pass to m through TG0 (A low) and TG1 (A high), Y = !m
.subckt tg_xor2 A B VGND VNB VPB VPWR Y
XPIA AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNIB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPBB BB BN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNBB BB BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNT0 BN AN m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPT0 BN A m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNT1 m A BB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPT1 m AN BB VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPY Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNY Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
