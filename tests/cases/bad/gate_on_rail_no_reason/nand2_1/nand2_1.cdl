* bad input: B tied to VPWR inside the cell (lines 4 and 6); spec.md names both devices
.subckt minirail__nand2_1 A Y VPWR VGND VPB VNB
XMN1 Y A sn VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 sn VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP2 Y VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends minirail__nand2_1
