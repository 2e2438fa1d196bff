* bad input: XMN2's gate on bi, a net nothing drives, where B was meant (line 4)
.subckt minirail__nand2_1 A B Y VPWR VGND VPB VNB
XMN1 Y A sn VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 sn bi VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends minirail__nand2_1
