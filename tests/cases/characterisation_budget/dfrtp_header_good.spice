* stub of the kit's flop, ports on a continuation line
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND
+ VNB VPB VPWR Q
R0 CLK D 1k
.ends sky130_fd_sc_hd__dfrtp_1
