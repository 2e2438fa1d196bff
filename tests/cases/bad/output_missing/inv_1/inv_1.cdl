* bad input: Y left out of the port list (line 2)
.subckt minirail__inv_1 A VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends minirail__inv_1
