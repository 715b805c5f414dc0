* Sizes at and just past the bins of special_nfet_01v8 (W 0.36 to 0.42 um, L 0.15 to 0.18 um), which nfet_01v8 refuses below W 0.42 um
.subckt special_at_wmin A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
.subckt special_below_wmin A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.358 l=0.15
.ends
.subckt special_at_wmax A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
.ends
.subckt special_above_wmax A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.422 l=0.15
.ends
.subckt special_below_lmin A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.148
.ends
.subckt special_at_lmax A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
.ends
.subckt special_above_lmax A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.182
.ends
.subckt plain_at_special_wmin A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
.ends
.subckt special_pfet_at_wmin A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt special_pfet_below_wmin A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.358 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
