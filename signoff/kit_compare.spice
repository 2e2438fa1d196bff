* kit_compare bench -- one cell, one input toggled, the other inputs held at their non-controlling
* values (signoff/kit_compare.py fills the @...@ fields).  The same deck runs on our Magic-extracted
* netlist and on the kit cell's, so the two are measured alike: tt, 25 C, VPWR = VPB = 1.8 V,
* 20 ps input edges (0-100 %, as the cells' own benches), 5 fF load.
* Run folder: models.spice (char/models.sh, tt) and dut.spice (char/spicebind.py: subckt "dut",
* ports bound by name in the order @PORTS@).
.title kit_compare @TITLE@
.include models.spice
.include dut.spice
.temp 25
.option gmin=1e-18

* separate supplies: the energy is the charge drawn from VPWR and VPB
Vpwr vpwr 0 1.8
Vpb  vpb  0 1.8
Vgnd vgnd 0 0
Vnb  vnb  0 0
* the toggled input: low until 1 ns, rises, high until 3 ns, falls; held inputs are DC
@SOURCES@
Xdut @NODES@ dut
Cl @OUT@ 0 5f

.control
set num_threads=1
tran 1p 5n
* settled output levels: before the first edge, before the second, at the end
meas tran v_pre find v(@OUT@) at=0.9n
meas tran v_mid find v(@OUT@) at=2.9n
meas tran v_end find v(@OUT@) at=4.9n
* 50 % delays: input rise -> output @EDGE1@, input fall -> output @EDGE2@
meas tran tp1 trig v(@IN@) val=0.9 rise=1 targ v(@OUT@) val=0.9 @EDGE1@=1
meas tran tp2 trig v(@IN@) val=0.9 fall=1 targ v(@OUT@) val=0.9 @EDGE2@=1
* charge from VPWR + VPB in each 2 ns window (one output edge each); the load's C.V^2 is in it
meas tran q1_pwr integ i(vpwr) from=0.9n to=2.9n
meas tran q1_pb  integ i(vpb)  from=0.9n to=2.9n
meas tran q2_pwr integ i(vpwr) from=2.9n to=4.9n
meas tran q2_pb  integ i(vpb)  from=2.9n to=4.9n
let e1 = -(q1_pwr + q1_pb) * 1.8
let e2 = -(q2_pwr + q2_pb) * 1.8
echo "RESULT v_pre_V $&v_pre"
echo "RESULT v_mid_V $&v_mid"
echo "RESULT v_end_V $&v_end"
echo "RESULT tp1_s $&tp1"
echo "RESULT tp2_s $&tp2"
echo "RESULT e1_J $&e1"
echo "RESULT e2_J $&e2"
quit
.endc
.end
