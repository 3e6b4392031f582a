* a resistor whose subcircuit name is on a continuation line, for the deck
* tests
.subckt continued_resistor A Y
X0 A Y
+ sky130_fd_pr__res_high_po
+ w=0.35 l=2
.ends continued_resistor
