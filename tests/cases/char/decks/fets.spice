* the three fets of our cells and the kit's, for the deck tests
.subckt fets A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0441 ps=0.63 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=2.21 as=0.0882 ps=1.05 w=0.84 l=0.15
X2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cw0 A VGND 4.47e-18
.ends fets
