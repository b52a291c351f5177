* Hand-written symmetry case: a netlist with no element.
