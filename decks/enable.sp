* nesa enable deck: {cell} at {corner}
* Runs alter the input PWLs, the loads and the pull controls, then run tran with a step limit of their own.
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

* pulls
* While the cell is disabled, a control at 1 holds the output at a rail through 100 ohm. The control
* returns to 0 before the enabling edge, and at 0 the pull draws no current at all.
{pulls}

* The arc deck's step limits, with reltol and chgtol tightened for the supply charge. An enabling edge
* leaves a few fJ after the load's C*VDD^2 is taken off, and at the arc deck's reltol=1e-3 and
* chgtol=1e-14 the supply charge moves by about 0.1 % with the time steps (0.25 fJ at 77 fF).
.options method=trap reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=7
.end
