* einv_own, EN enabling Z with A low and with A high: plain ngspice deck with .meas
* The three-state test fills @PDK_ROOT@ and @PROJECT@, then runs ngspice -n -b on the copy.
* EN rises at 0.5 ns (enable), falls at 2.5 ns (disable) and rises at 4.5 ns (the measured enable).
* Ramp 0 to 100 %: 0.01 ns / 0.6 = 0.0166667 ns.
* X0 holds A low, so Z0 rises when enabled. X1 holds A high, so Z1 falls. While the cell is disabled,
* a 100 ohm switch holds Z0 at 0 V and Z1 at 1.8 V from 2.6 ns and lets go at 4.0 ns.
* Each Z carries 0.4996 fF outside the cell: index_2 0.0010116 pF of the grid less C_Z 0.000512 pF.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PROJECT@/cells/einv_own.spice"
.temp 25

Vpower VPWR 0 1.8
Vwell VPB 0 1.8
Vground VGND 0 0
Vsubstrate VNB 0 0
Vlow A0 0 0
Vhigh A1 0 1.8
Ven EN 0 PWL(0 0 0.5n 0 0.5166667n 1.8 2.5n 1.8 2.5166667n 0 4.5n 0 4.5166667n 1.8)
X0 A0 EN VGND VNB VPB VPWR Z0 einv_own
X1 A1 EN VGND VNB VPB VPWR Z1 einv_own
Cout0 Z0 0 0.4996f
Cout1 Z1 0 0.4996f

* hold switches, off well before the enabling edge
Vhold HOLD 0 PWL(0 0 2.6n 0 2.61n 1 4n 1 4.01n 0)
Vrail RAIL 0 1.8
S0 Z0 0 HOLD 0 hold
S1 RAIL Z1 HOLD 0 hold
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e12

.tran 0.2p 6.5n 0 0.2p
.meas tran en_rise when v(en)=0.9 rise=1 td=4.4n
.meas tran z0_rise when v(z0)=0.9 rise=1 td=4.4n
.meas tran rise_delay param='z0_rise-en_rise'
.meas tran z0_rise20 when v(z0)=0.36 rise=1 td=4.4n
.meas tran z0_rise80 when v(z0)=1.44 rise=1 td=4.4n
.meas tran rise_transition param='z0_rise80-z0_rise20'
.meas tran z1_fall when v(z1)=0.9 fall=1 td=4.4n
.meas tran fall_delay param='z1_fall-en_rise'
.meas tran z1_fall80 when v(z1)=1.44 fall=1 td=4.4n
.meas tran z1_fall20 when v(z1)=0.36 fall=1 td=4.4n
.meas tran fall_transition param='z1_fall20-z1_fall80'
.meas tran z0_held find v(z0) at=4.0n
.meas tran z1_held find v(z1) at=4.0n

.control
set num_threads=1
.endc
.end
