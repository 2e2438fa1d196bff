* minirail__tap_1 -- well/substrate tap, 1 site (0.46 x 2.38 um)
* No devices: ntap ties nwell to VPWR and ptap ties substrate to VGND in the
* layout. LVS sees them as shorts between VPWR/VPB and VGND/VNB, so the cell
* has only the two supply ports. No testbench: there is nothing to switch,
* and its well/tap diodes are extracted only in the context of a row.
.subckt minirail__tap_1 VPWR VGND
.ends minirail__tap_1
