* fostr__schmitt_buf_1 as drawn at commit 96aba26, a fixed input of the cross-check of the study's delays
* sizes in um, so simulate with .option scale=1e-6; MN1 and MP1 are two fingers each
* the Schmitt stage is fostr__schmitt_inv_1's, sized alike; its output y drives the output inverter,
* whose n device is sky130_fd_sc_hd__buf_1's and whose p width is chosen for the least skew on a 10 ns ramp at sf and fs

.subckt fostr__schmitt_buf_1 A VGND VNB VPB VPWR X
XMN1 nstack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.4 m=2
XMN2 y A nstack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.2
XMN3 VPWR y nstack VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.275
XMP1 pstack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.955 l=0.15 m=2
XMP2 y A pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.955 l=0.235
XMP3 VGND y pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.445 l=1.545
XMN4 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP4 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
