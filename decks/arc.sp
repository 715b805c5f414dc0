* nesa arc deck: {cell} at {corner}
* Runs alter the input PWLs and the loads, then run tran with a step limit of their own.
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

* The defaults of ngspice 45, written out. The step limit of each tran (a twentieth of the expected
* 20-80 % transition) sets the accuracy: on oai21_a B1 at the grid corners and centre, delays and
* transitions stay within 0.13 % and 0.93 ps of a run with reltol=1e-5, trtol=1 and 0.2 ps steps.
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7
.end
