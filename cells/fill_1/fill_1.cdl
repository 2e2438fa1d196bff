* minirail__fill_1 -- filler, 1 site (0.46 x 2.38 um). Continues rails,
* nwell and implants; no devices, so no testbench.
.subckt minirail__fill_1 VPWR VGND VPB VNB
.ends minirail__fill_1
