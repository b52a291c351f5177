* Symmetry case: a netlist with no element.
