* a kit cell with two outputs, for the bench tests
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X Y
.ends sky130_fd_sc_hd__xor2_1
