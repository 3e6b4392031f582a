* zi_mq_inv_1 schematic, MQSERL inverter
* All pfets are hvt, as the sizing study chose. XCY is a load capacitor on Y
* that holds the level against the coupling of the clocks and the input.
.SUBCKT zi_mq_inv_1 A Y VPHI VPHIB VPWR VGND
*.PININFO A:I Y:O VPHI:I VPHIB:I VPWR:P VGND:G
XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP1B p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP Y A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN Y A n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XCY VGND Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.50 l=1.00
.ENDS zi_mq_inv_1
