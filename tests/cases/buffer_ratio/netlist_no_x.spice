* fostr__schmitt_buf_1 without its output port

.subckt fostr__schmitt_buf_1 A VGND VNB VPB VPWR
X0 VGND A a_1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
