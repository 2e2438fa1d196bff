* bad input: the nfet's body on VGND (line 3)
.subckt minirail__inv_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends minirail__inv_1
