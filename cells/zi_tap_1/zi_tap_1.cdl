* zi_tap_1 schematic, double-height well and substrate tap
.SUBCKT zi_tap_1 VPHI VPHIB VPWR VGND
.ENDS zi_tap_1
