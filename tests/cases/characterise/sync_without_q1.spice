* the synchroniser's ports on resistors, with no net q1 inside
.subckt standin_sync2 A CLK VGND VNB VPB VPWR Q
r1 A mid 10k
r2 mid Q 10k
c1 mid VGND 1f
r3 CLK VGND 100k
r4 VPWR VGND 1meg
r5 VPB VNB 1meg
.ends
