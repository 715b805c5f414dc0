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

.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.end
