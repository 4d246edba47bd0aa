* fostr__schmitt_inv_1 as drawn at commit 96aba26, a fixed input of the cross-check of the study's delays
* sizes in um, so simulate with .option scale=1e-6; MN1 and MP1 are two fingers each

.subckt fostr__schmitt_inv_1 A VGND VNB VPB VPWR Y
XMN1 nstack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.4 m=2
XMN2 Y A nstack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.2
XMN3 VPWR Y nstack VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.275
XMP1 pstack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.955 l=0.15 m=2
XMP2 Y A pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.955 l=0.235
XMP3 VGND Y pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.445 l=1.545
.ends
