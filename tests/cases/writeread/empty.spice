* empty.spice   stands in for the block netlist
