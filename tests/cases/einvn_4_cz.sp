* einvn_4 Z pin capacitance with the driver off: plain ngspice deck with .meas
* Fill @PDK_ROOT@ before a run, for example
*   sed "s|@PDK_ROOT@|$PDK_ROOT|g" tests/cases/einvn_4_cz.sp > einvn_4_cz.sp && ngspice -b einvn_4_cz.sp
* TE_B is held high, so the driver is off. X0 holds A low and X1 holds A high, because A decides
* which inner stack node hangs on Z through the input devices.
* A source on each Z rises at 1 ns (history), falls at 4 ns and rises again at 7 ns, ramp 0 to
* 100 % 0.2041233 ns (0.122474 ns from 20 % to 80 %). C = charge into Z over the swing / 1.8 V.
* The fall and the second rise are measured. The first rise starts from the DC point, where the
* node between the input PMOS and the enable PMOS sits lower than it does after a swing (A low:
* 0.48 V against 0.73 V, and 6.35 fF on the first rise against 6.05 fF on the fall).
* ngspice counts a source's current from its positive node through the source, so the charge
* into Z is the integral of -i(Vz).
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

Vpower VPWR 0 1.8
Vwell VPB 0 1.8
Vground VGND 0 0
Vsubstrate VNB 0 0
Vdisable TE_B 0 1.8
Vlow A0 0 0
Vhigh A1 0 1.8
X0 A0 TE_B VGND VNB VPB VPWR Z0 sky130_fd_sc_hd__einvn_4
X1 A1 TE_B VGND VNB VPB VPWR Z1 sky130_fd_sc_hd__einvn_4
Vz0 Z0 0 PWL(0 0 1n 0 1.2041233n 1.8 4n 1.8 4.2041233n 0 7n 0 7.2041233n 1.8)
Vz1 Z1 0 PWL(0 0 1n 0 1.2041233n 1.8 4n 1.8 4.2041233n 0 7n 0 7.2041233n 1.8)

.tran 0.2p 10n
.meas tran q_rise_a0 integ i(vz0) from=7n to=10n
.meas tran q_fall_a0 integ i(vz0) from=4n to=7n
.meas tran q_rise_a1 integ i(vz1) from=7n to=10n
.meas tran q_fall_a1 integ i(vz1) from=4n to=7n
.meas tran cz_rise_a0 param='-q_rise_a0/1.8'
.meas tran cz_fall_a0 param='q_fall_a0/1.8'
.meas tran cz_rise_a1 param='-q_rise_a1/1.8'
.meas tran cz_fall_a1 param='q_fall_a1/1.8'

* One simulator thread: two decks on two cores otherwise slow each other down some thirty times
.control
set num_threads=1
.endc
.end
