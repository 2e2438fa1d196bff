* A case for the finger count as a model choice: 2.10 um of nfet folds into 4 fingers of 0.525
* or 5 of 0.42 (the nfet zone holds 0.525), 2.10 um of pfet into the same (0.70 would fill the
* poly-contact track); so 4 and 5 both fit, and the narrower 4 should win.
.subckt minirail__inv_5 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.10 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ends minirail__inv_5
