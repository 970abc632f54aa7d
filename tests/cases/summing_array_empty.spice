* summing_array test case: an extracted netlist with nothing after its title line
