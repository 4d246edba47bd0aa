* fostr__schmitt_buf_1 as an extracted netlist lists it, ports in another order and continued

.subckt fostr__schmitt_buf_1 VGND VPWR
+ VNB VPB A X
X0 VGND a_1 X VNB sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.4 as=0.14 ps=1.4 w=0.52 l=0.15
X1 VPWR a_1 X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.1 as=0.2 ps=2.1 w=0.42 l=0.15
R0 A a_0 12.5
.ends
