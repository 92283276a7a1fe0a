* test input: stands for a schematic netlist
