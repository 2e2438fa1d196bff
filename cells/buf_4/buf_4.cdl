* minirail__buf_4 -- hand-written schematic (pre-layout), X = A: two inverters
* Input stage 0.42/0.63 (a fanout of about 4 to the output stage), output stage as inv_4
* (folded into 4 fingers by the generator).
.subckt minirail__buf_4 A X VPWR VGND VPB VNB
XMN1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN2 X an VGND VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMP2 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.20 l=0.15
.ends minirail__buf_4
