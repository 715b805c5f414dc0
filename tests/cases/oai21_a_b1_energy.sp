* oai21_a, B1 toggling with A1 high and A2 low: plain ngspice deck for supply and pin charge
* The session test fills @PDK_ROOT@ and @PROJECT@, then runs ngspice -n -b on the copy.
* Edges as a session toggle with a 3 ns period: B1 rises at 0.75 ns (history), falls at 3.75 ns
* (Y rises) and rises at 6.75 ns (Y falls); each edge's window runs to the next edge or the stop.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PROJECT@/cells/oai21_a.spice"
.temp 25

Vpower VPWR 0 1.8
Vwell VPB 0 1.8
Vground VGND 0 0
Vsubstrate VNB 0 0
Va1 A1 0 1.8
Va2 A2 0 0
Vb1 B1 0 PWL(0 0 0.75n 0 0.9541233n 1.8 3.75n 1.8 3.9541233n 0 6.75n 0 6.9541233n 1.8)
X1 A1 A2 B1 VGND VNB VPB VPWR Y oai21_a
Cout Y 0 0.0063473p

.tran 0.2p 9.75n
.meas tran power_fall integ i(vpower) from=3.75n to=6.75n
.meas tran well_fall integ i(vwell) from=3.75n to=6.75n
.meas tran pin_fall integ i(vb1) from=3.75n to=6.75n
.meas tran power_rise integ i(vpower) from=6.75n to=9.75n
.meas tran well_rise integ i(vwell) from=6.75n to=9.75n
.meas tran pin_rise integ i(vb1) from=6.75n to=9.75n

* One simulator thread: two decks on two cores otherwise slow each other down some thirty times
.control
set num_threads=1
.endc
.end
