* minirail__lsbuf_lh_1 -- hand-written schematic (pre-layout): low-to-high level shifter, drive 1.
* X = A: A swings 0..VDDL (a low-voltage island), X swings 0..VPWR (the 1.8 V domain).
* An input inverter on VDDL (its pfet in its own n-well, tied to VDDL) gives ab = !A; A and ab
* drive the nfets of a cross-coupled pair on VPWR, whose weak pfets flip once an nfet wins;
* an inverter on VPWR buffers xn to X. The nfets are wide and the pfets minimal so the pair
* flips at a low VDDL; no DC path once it has flipped. Two small keepers (XMK1, XMK2: each
* node's nfet gated by the other node) hold the low node at VGND while VDDL is down and both
* input nfets are off; neither fights an input nfet (a keeper holds the node that is not being
* pulled down, and lets go as the other node falls). The cell taps its own VPWR well (the VDDL
* well cuts it off from the left neighbour's), so the VPWR pfets' body is VPWR and VPB is no pin.
.subckt minirail__lsbuf_lh_1 A X VDDL VPWR VGND VNB
*.PININFO A:I X:O VDDL:P VPWR:P VGND:G VNB:G
XMNL ab A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPL ab A VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN1 xn A VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMN2 xp ab VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMP1 xn xp VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 xp xn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMK1 xn xp VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMK2 xp xn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNO X xn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPO X xn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends minirail__lsbuf_lh_1
