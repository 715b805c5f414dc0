* einv_own Z pin capacitance with the driver off: plain ngspice deck with .meas
* The three-state test fills @PDK_ROOT@ and @PROJECT@, then runs ngspice -n -b on the copy.
* EN is held low, so the driver is off. X0 holds A low and X1 holds A high, because A decides
* which inner stack node hangs on Z through the input devices.
* A source on each Z rises at 1 ns (history), falls at 4 ns and rises again at 7 ns, ramp 0 to
* 100 % 0.2041242 ns (0.1224745 ns from 20 % to 80 %). C = charge into Z over the swing / 1.8 V.
* The fall and the second rise are measured, as the first rise starts from the DC point.
* ngspice counts a source's current from its positive node through the source, so the charge
* into Z is the integral of -i(Vz).
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PROJECT@/cells/einv_own.spice"
.temp 25

Vpower VPWR 0 1.8
Vwell VPB 0 1.8
Vground VGND 0 0
Vsubstrate VNB 0 0
Vdisable EN 0 0
Vlow A0 0 0
Vhigh A1 0 1.8
X0 A0 EN VGND VNB VPB VPWR Z0 einv_own
X1 A1 EN VGND VNB VPB VPWR Z1 einv_own
Vz0 Z0 0 PWL(0 0 1n 0 1.2041242n 1.8 4n 1.8 4.2041242n 0 7n 0 7.2041242n 1.8)
Vz1 Z1 0 PWL(0 0 1n 0 1.2041242n 1.8 4n 1.8 4.2041242n 0 7n 0 7.2041242n 1.8)

.tran 0.2p 10n
.meas tran q_rise_a0 integ i(vz0) from=7n to=10n
.meas tran q_fall_a0 integ i(vz0) from=4n to=7n
.meas tran q_rise_a1 integ i(vz1) from=7n to=10n
.meas tran q_fall_a1 integ i(vz1) from=4n to=7n
.meas tran cz_rise_a0 param='-q_rise_a0/1.8'
.meas tran cz_fall_a0 param='q_fall_a0/1.8'
.meas tran cz_rise_a1 param='-q_rise_a1/1.8'
.meas tran cz_fall_a1 param='q_fall_a1/1.8'

.control
set num_threads=1
.endc
.end
