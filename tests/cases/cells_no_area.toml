# Test input: an own cell listed without its area, which nesa lib must refuse.

[oai21_a]
netlist = "cells/oai21_a.spice"
grid = "sky130_fd_sc_hd__o21ai_1"
