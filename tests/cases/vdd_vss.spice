* Inverter on VDD and VSS, wells tied to the rails
.subckt vdd_vss A VDD VSS Y
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
