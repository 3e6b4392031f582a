* a netlist that includes another, for the deck tests
.include fets.spice
