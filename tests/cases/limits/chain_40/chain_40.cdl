* minirail__chain_40 -- 20 inverters in a chain, 40 transistors: far past what the generator
* solves today (the library's largest cell has 10). It must stop at a count limit, naming it.
.subckt minirail__chain_40 A Y VPWR VGND VPB VNB
XMN0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 n2 n1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 n3 n2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 n4 n3 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP3 n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 n5 n4 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP4 n5 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 n6 n5 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP5 n6 n5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 n7 n6 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP6 n7 n6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 n8 n7 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP7 n8 n7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 n9 n8 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP8 n9 n8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN9 n10 n9 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP9 n10 n9 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 n11 n10 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP10 n11 n10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN11 n12 n11 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP11 n12 n11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 n13 n12 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP12 n13 n12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN13 n14 n13 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP13 n14 n13 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN14 n15 n14 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP14 n15 n14 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN15 n16 n15 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP15 n16 n15 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN16 n17 n16 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP16 n17 n16 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN17 n18 n17 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP17 n18 n17 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN18 n19 n18 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP18 n19 n18 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN19 Y n19 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP19 Y n19 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends minirail__chain_40
