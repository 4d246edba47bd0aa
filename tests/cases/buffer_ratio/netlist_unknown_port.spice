* fostr__schmitt_buf_1 with a port the study cannot connect

.subckt fostr__schmitt_buf_1 A VGND VNB VPB VPWR X Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
