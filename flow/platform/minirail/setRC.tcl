# Same metal stack as sky130hd: use the ORFS sky130hd layer/via RC values in place.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
