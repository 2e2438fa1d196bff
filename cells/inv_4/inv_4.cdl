* minirail__inv_4 -- hand-written schematic (pre-layout), Y = !A, drive 4
* Total widths; the generator folds them into 4 x 0.42 nfet and 4 x 0.55 pfet fingers.
.subckt minirail__inv_4 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.20 l=0.15
.ends minirail__inv_4
