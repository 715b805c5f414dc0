* Reader syntax: kit-style sizes, continuation lines, end-of-line comments, mixed case
.SUBCKT units A VGND VNB VPB VPWR Y
* kit spelling of the sizes (650000u is 0.65 um under scale=1u)
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=2.6e+11p
X1 Y A
+ VGND VNB   $ card split over two lines
+ SKY130_FD_PR__NFET_01V8 W = 650000u L=0.15 ; sizes after the continuation
M2 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 pd=1.2
.Ends units
.end
