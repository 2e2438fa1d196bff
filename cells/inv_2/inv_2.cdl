* minirail__inv_2 -- hand-written schematic (pre-layout), Y = !A, drive 2
* One device per polarity at its total width; the generator folds each into fingers that
* share diffusion (2 x 0.42 nfet, 2 x 0.55 pfet). nfet_01v8 from 0.42 um per finger (a
* narrower standard-cell finger would be special_nfet_01v8, another LVS class).
.subckt minirail__inv_2 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
.ends minirail__inv_2
