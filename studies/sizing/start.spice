* fostr__schmitt_inv_1 as drawn at commit 6bcb594, before the temperature rows; the sizing search starts here
* sizes in um, so simulate with .option scale=1e-6; MN1 and MP1 are two fingers each

.subckt fostr__schmitt_inv_1 A VGND VNB VPB VPWR Y
XMN1 nstack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.45 m=2
XMN2 Y A nstack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.435
XMN3 VPWR Y nstack VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMP1 pstack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.155 m=2
XMP2 Y A pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.17
XMP3 VGND Y pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
.ends
