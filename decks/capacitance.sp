* nesa capacitance deck: {cell} at {corner}
* Runs alter the input PWLs and the loads; the charge into a pin is read from its source.
{models}
.include {netlist}
.temp {temp}

* supplies
{supplies}

* inputs
{sources}

{instance}

* loads
{loads}

* The arc deck's options, so a pin's charge is integrated as its delays are simulated
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7
.end
