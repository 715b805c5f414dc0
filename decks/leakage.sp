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

* gmin is lowered from 1e-12 so that its conductance across every junction does not make up the
* leakage: at 1e-12 it gave about 98 % of the supply current of oai21_a.
.options reltol=1e-3 abstol=1e-15 vntol=1e-6 gmin=1e-15
.end
