* nesa leakage deck: {cell} at {corner}
* Runs alter the DC level of each input, then run op.
{models}
.include {netlist}
.temp {temp}

* supplies
{supplies}

* inputs
{sources}

{instance}

* Supply currents of oai21_a are a few pA, and abstol=1e-15 with reltol=1e-6 moved them by less than 0.1 %.
.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.end
