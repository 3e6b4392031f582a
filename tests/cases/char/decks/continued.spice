* device lines over continuation lines, comments, upper case and spaced
* parameters, for the deck tests
.SUBCKT continued A Y VPWR VGND
X0 Y A VGND
* the body comes next
+ VGND
+ SKY130_FD_PR__NFET_01V8
+ w = 0.42 l = 0.15
X1 Y A VPWR VPWR Sky130_Fd_Pr__Pfet_01v8_Hvt w=0.84 l=0.15
XLOCAL A Y VPWR VGND inner
.ENDS continued

.subckt inner A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84
+ l=0.15
.ends inner
