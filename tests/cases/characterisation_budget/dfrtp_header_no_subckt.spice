* another cell only
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
R0 CLK D 1k
.ends sky130_fd_sc_hd__dfxtp_1
