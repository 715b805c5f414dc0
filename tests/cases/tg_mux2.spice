* Transmission-gate MUX2: A0N passes to m through TG0 (S low), A1N through TG1 (S high), Y = !m
.subckt tg_mux2 A0 A1 S VGND VNB VPB VPWR Y
XPS SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNS SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA0 A0N A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA0 A0N A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 A1N A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA1 A1N A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNT0 m SN A0N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPT0 m S A0N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNT1 m S A1N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPT1 m SN A1N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPY Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNY Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
