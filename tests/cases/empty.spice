* Empty netlist: comments only, no .subckt

* (nothing follows)
