* a pfet of 0.70 um: one finger leaves no poly-contact track in the channel (at most 0.635),
* two fingers of 0.35 are narrower than the pfet's 0.42 minimum; it cannot be folded
.subckt minirail__inv_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15
.ends
