* sky130_fd_sc_hd__xor2_1 ports only, for the bench tests
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__xor2_1
