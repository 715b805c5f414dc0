* Lone three-state driver: A to Z delays at one slew and one external load
* scripts/lone_driver.py fills the fields marked with @ and runs the deck with ngspice -b.
* The driver is held enabled. A rises (history, Z falls), falls (Z rises) and rises again
* (Z falls), a period apart. Cexternal is the only capacitor placed outside the cell, because
* OpenSTA adds the driver's own Z capacitance to the set_load value.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"
.temp 25

.param vdd=1.8
.param slew=@SLEW@n
.param ramp={slew/0.6}
.param load=@LOAD@p
.param period=@PERIOD@n
.param start=1n

* supplies and enable
Vpower vpwr 0 {vdd}
Vwell vpb 0 {vdd}
Vground vgnd 0 0
Vsubstrate vnb 0 0
Venable enable 0 @ENABLE@

* input edges, 20-80 % time equal to slew
Vinput a 0 PWL(0 0 {start} 0 {start+ramp} {vdd} {start+period} {vdd} {start+period+ramp} 0
+ {start+2*period} 0 {start+2*period+ramp} {vdd})

Xdriver @PORTS@ @CELL@
Cexternal z 0 {load}

.tran 0.1p {start+3*period} 0 1p

* delays from 50 % to 50 %
.meas tran rise_delay trig v(a) val={vdd/2} fall=1 targ v(z) val={vdd/2} rise=1
.meas tran fall_delay trig v(a) val={vdd/2} rise=2 targ v(z) val={vdd/2} fall=2

* Z before each measured edge
.meas tran low_before_rise find v(z) at={start+period}
.meas tran high_before_fall find v(z) at={start+2*period}

.control
set num_threads=1
run
quit
.endc
.end
