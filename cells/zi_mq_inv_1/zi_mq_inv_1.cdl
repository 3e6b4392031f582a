* zi_mq_inv_1 schematic, MQSERL inverter
* Both pfets are hvt. P1 and the pull-up share one diffusion with no contact
* between them, and hvtp must stay 0.18 um from a non-hvt gate, so a mixed
* stack would cost another site.
.SUBCKT zi_mq_inv_1 A Y VPHI VPHIB VPWR VGND
*.PININFO A:I Y:O VPHI:I VPHIB:I VPWR:P VGND:G
XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP Y A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN Y A n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS zi_mq_inv_1
