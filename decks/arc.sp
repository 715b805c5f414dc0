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

* The defaults of ngspice 45, written out. Timing accuracy is set by the tran step limit:
* against reltol=1e-5, trtol=1 and 0.2 ps steps these stay within 0.05 ps on oai21_a.
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7
.end
