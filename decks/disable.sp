* nesa disable deck: {cell} at {corner}
* Runs alter the input PWLs and the tie sources, then run tran with a step limit of their own.
{models}
.include {netlist}
.temp {temp}

* supplies
{supplies}

* inputs
{sources}

{instance}

* ties
* Each output is held by an ideal source, whose branch current is the current the cell drives into
* it. Disable runs hold it at VDD/2; capacitance runs swing it with the cell disabled.
{ties}

* The arc deck's options
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7
.end
