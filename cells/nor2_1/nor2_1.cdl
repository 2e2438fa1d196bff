* minirail__nor2_1 -- hand-written schematic (pre-layout), Y = !(A | B)
* pfets in series (B next to the output), 0.63 each, the widest pfet finger that leaves the
* poly-contact track free (tech/sky130/TEMPLATE.md); nfets in parallel, 0.36 each as inv_1.
.subckt minirail__nor2_1 A B Y VPWR VGND VPB VNB
XMN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1 sp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP2 Y B sp VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends minirail__nor2_1
