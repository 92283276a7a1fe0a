* test input: stands for an extracted netlist
