* a poly resistor beside a fet, for the deck tests
.subckt resistor A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 A Y VGND sky130_fd_pr__res_high_po w=0.35 l=2
.ends resistor
