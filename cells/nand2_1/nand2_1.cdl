* minirail__nand2_1 -- hand-written schematic (pre-layout), Y = !(A & B)
* nfets in series (A next to the output), 0.52 each, the widest single nfet finger the row
* holds; pfets in parallel, 0.63 each, the widest that leaves the
* poly-contact track free (0.55 gave a 130 ps rise transition at 5 fF after layout).
.subckt minirail__nand2_1 A B Y VPWR VGND VPB VNB
XMN1 Y A sn VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 sn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends minirail__nand2_1
