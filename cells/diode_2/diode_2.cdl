* minirail__diode_2 -- antenna diode, 2 sites (0.92 x 2.38 um)
* One n+ diffusion in the p-well under areaid.diode: the kit's sky130_fd_pr__diode_pw2nd_05v5,
* anode the p-well (VNB), cathode the pin DIODE. The router puts it on a net whose wires
* collect too much charge for the gates they reach; it is no logic. The diffusion fills the
* nfet zone's height (0.525 um) and is 0.65 um wide: area 0.34125 um2, perimeter 2.35 um.
.subckt minirail__diode_2 DIODE VPWR VGND VPB VNB
*.PININFO DIODE:I VPWR:P VGND:G VPB:P VNB:G
D0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.34125 pj=2.35
.ends minirail__diode_2
