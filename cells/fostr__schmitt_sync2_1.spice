* fostr__schmitt_sync2_1
* sizes in um, so simulate with .option scale=1e-6; MN1 and MP1 are two fingers each
* the Schmitt stage and its output inverter are fostr__schmitt_buf_1's; x carries the Schmitt output to the
* first flop and q1 is the first flop's output
* each flop is a master and a slave latch of clocked inverters; the first flop sits in the upper row, whose
* n devices are all nfet_01v8_lvt under one lvtn band, and the second in the lower row with nfet_01v8

.subckt fostr__schmitt_sync2_1 A CLK VGND VNB VPB VPWR Q
* schmitt stage
XMN1 nstack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 m=2
XMN2 y A nstack VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.205
XMN3 VPWR y nstack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.195
XMP1 pstack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.955 l=0.18 m=2
XMP2 y A pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.955 l=0.18
XMP3 VGND y pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.915
XMN4 x y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP4 x y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* clock buffer
XMN5 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP5 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN6 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2
XMP6 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=2

* first flop, master: x enters while CLK is low, the loop closes while CLK is high
XMP10 m1p1 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP11 m1 x m1p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN11 m1 x m1n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN10 m1n1 clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP12 m1 mb1 m1p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP13 m1p3 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN12 m1 mb1 m1n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN13 m1n3 clkp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP14 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN14 mb1 m1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* first flop, slave: mb1 enters while CLK is high, the loop closes while CLK is low
XMP15 q1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN15 q1 s1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP16 s1p6 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP17 s1 sb1 s1p6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN17 s1 sb1 s1n6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN16 s1n6 clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP18 s1 mb1 s1p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP19 s1p4 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN18 s1 mb1 s1n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN19 s1n4 clkp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP20 sb1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN20 sb1 s1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* second flop, master
XMP30 m2p1 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP31 m2 q1 m2p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN31 m2 q1 m2n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN30 m2n1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP32 m2 mb2 m2p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP33 m2p3 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN32 m2 mb2 m2n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN33 m2n3 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP34 mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN34 mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* second flop, slave and output
XMP35 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN35 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP36 s2p6 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP37 s2 sb2 s2p6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN37 s2 sb2 s2n6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN36 s2n6 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP38 s2 mb2 s2p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP39 s2p4 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN38 s2 mb2 s2n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN39 s2n4 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP40 sb2 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN40 sb2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
