* a kit cell without input B, for the bench tests
.subckt sky130_fd_sc_hd__nand2_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__nand2_1
