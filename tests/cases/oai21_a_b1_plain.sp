* oai21_a, B1 toggling with A1 high and A2 low: plain ngspice deck with .meas
* The session test fills @PDK_ROOT@ and @PROJECT@, then runs ngspice -n -b on the copy.
* B1 rises at 1 ns (history), falls at 4 ns (Y rises) and rises at 7 ns (Y falls).
* Ramp 0 to 100 %: 0.122474 ns / 0.6 = 0.2041233 ns. Load 0.0063473 pF.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PROJECT@/cells/oai21_a.spice"
.temp 25

Vpower VPWR 0 1.8
Vwell VPB 0 1.8
Vground VGND 0 0
Vsubstrate VNB 0 0
Va1 A1 0 1.8
Va2 A2 0 0
Vb1 B1 0 PWL(0 0 1n 0 1.2041233n 1.8 4n 1.8 4.2041233n 0 7n 0 7.2041233n 1.8)
X1 A1 A2 B1 VGND VNB VPB VPWR Y oai21_a
Cout Y 0 0.0063473p

.tran 0.2p 10n
.meas tran b1_fall when v(b1)=0.9 fall=1
.meas tran y_rise when v(y)=0.9 rise=1
.meas tran rise_delay param='y_rise-b1_fall'
.meas tran y_rise20 when v(y)=0.36 rise=1
.meas tran y_rise80 when v(y)=1.44 rise=1
.meas tran rise_transition param='y_rise80-y_rise20'
.meas tran b1_rise when v(b1)=0.9 rise=2
.meas tran y_fall when v(y)=0.9 fall=2
.meas tran fall_delay param='y_fall-b1_rise'
.meas tran y_fall80 when v(y)=1.44 fall=2
.meas tran y_fall20 when v(y)=0.36 fall=2
.meas tran fall_transition param='y_fall20-y_fall80'

* One simulator thread: two decks on two cores otherwise slow each other down some thirty times
.control
set num_threads=1
.endc
.end
