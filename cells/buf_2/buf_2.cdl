* minirail__buf_2 -- hand-written schematic (pre-layout), X = A: two inverters
* Input stage as inv_1; output stage as inv_2 (folded into 2 fingers by the generator).
.subckt minirail__buf_2 A X VPWR VGND VPB VNB
XMN1 an A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN2 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP2 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
.ends minirail__buf_2
