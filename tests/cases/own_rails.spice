* NAND2 on rails with names of its own: PWR and GND must be named with --power and --ground
.subckt own_rails A B GND PWR Y
XP1 Y A PWR PWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B PWR PWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A mid GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 mid B GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
