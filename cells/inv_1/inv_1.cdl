* minirail__inv_1 -- hand-written schematic (pre-layout), Y = !A
* nfet: standard Vt, W = 0.36 (nfet_width_min in tech/sky130/template.txt); below 0.42 um the
* kit names a standard-cell nfet_01v8 special_nfet_01v8 (its model card and LVS class)
* pfet: high Vt (hvtp), W = 0.55; both L = 0.15. Sizes kept small for energy.
.subckt minirail__inv_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends minirail__inv_1
