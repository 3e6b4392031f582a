* zi_mq_inv_1 schematic, MQSERL inverter
* P1 is hvt and MP standard. They sit in different pfet bands of the layout,
* so that hvtp around P1 stays clear of MP's gate (hvtp.4).
.SUBCKT zi_mq_inv_1 A Y VPHI VPHIB VPWR VGND
*.PININFO A:I Y:O VPHI:I VPHIB:I VPWR:P VGND:G
XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP Y A p VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN Y A n VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS zi_mq_inv_1
