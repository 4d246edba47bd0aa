* a cell's port line as signoff extract writes it, for the characteriser's tests
.subckt fostr__schmitt_inv_1 A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends
