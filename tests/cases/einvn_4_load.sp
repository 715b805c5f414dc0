* einvn_4 A to Z at two external loads: plain ngspice deck with .meas
* Fill @PDK_ROOT@ before a run, for example
*   sed "s|@PDK_ROOT@|$PDK_ROOT|g" tests/cases/einvn_4_load.sp > einvn_4_load.sp && ngspice -b einvn_4_load.sp
* TE_B is held low, so the driver is on. A rises at 1 ns (history), falls at 4 ns (Z rises)
* and rises at 7 ns (Z falls).
* Ramp 0 to 100 %: 0.122474 ns / 0.6 = 0.2041233 ns.
* The first run places 0.5 fF outside the cell, the second 5.1797 fF, which is index_2 of the
* kit's first load point. The cell's own Z capacitance comes from its devices in both runs.
* ngspice 45 has no .alter, so the control section alters Cout between the two runs.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

Vpower VPWR 0 1.8
Vwell VPB 0 1.8
Vground VGND 0 0
Vsubstrate VNB 0 0
Venable TE_B 0 0
Va A 0 PWL(0 0 1n 0 1.2041233n 1.8 4n 1.8 4.2041233n 0 7n 0 7.2041233n 1.8)
X1 A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__einvn_4
Cout Z 0 0.5f

.tran 0.2p 10n
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(z) val=0.9 rise=1
.meas tran rise_transition trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1
.meas tran fall_delay trig v(a) val=0.9 rise=2 targ v(z) val=0.9 fall=2
.meas tran fall_transition trig v(z) val=1.44 fall=2 targ v(z) val=0.36 fall=2

.control
set num_threads=1
echo "run 1: 0.5 fF outside"
run
alter cout 5.1797f
echo "run 2: 5.1797 fF outside"
run
quit
.endc
.end
