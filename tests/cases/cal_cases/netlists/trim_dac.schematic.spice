* stand-in for a schematic netlist copied by signoff sim
