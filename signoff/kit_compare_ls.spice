* kit_compare level-shifter bench -- one low-to-high level shifter at one VDDL (signoff/kit_compare_ls.py
* fills the @...@ fields).  The same deck runs on our Magic-extracted cell and on the kit's lpflow
* level shifter (its LOWLVPWR is our VDDL), so the two are measured alike: tt, 25 C, VPWR = VPB = 1.8 V,
* VDDL = @VDDL@ V, A edges of 20 ps (0-100 %) between 0 and VDDL, the load (@CLOAD@ F) on X.
* Run folder: models.spice (char/models.sh, tt) and dut.spice (char/spicebind.py: subckt "dut", ports
* bound by name in the order @PORTS@: the data input, the output, the low supply, VPWR, VGND, VPB, VNB).
* Copies of the cell, each on its own VPWR, VPB and VDDL sources (the energy is the charge drawn from them):
*   a    A rises at 1 ns and falls at 41 ns: X rises in the first 40 ns window, falls in the second (at
*        VDDL 0.9 V the kit's X falls 16 ns after A, ours 3 ns; windows of 2 ns, as the other benches', end
*        before that, and 40 ns of leakage add under 1 aJ)
*   lA   DC, A = 0 (l0) and A = VDDL (l1): leakage, from the operating point
.title kit_compare ls @TITLE@ VDDL @VDDL@
.include models.spice
.include dut.spice
.temp 25
.option gmin=1e-18

Vgnd vgnd 0 0
Vnb  vnb  0 0

* A toggles between 0 and VDDL
Vpwr_a pwr_a 0 1.8
Vpb_a  pb_a  0 1.8
Vddl_a ddl_a 0 @VDDL@
Va_a   a_a   0 PULSE(0 @VDDL@ 1n 20p 20p 39.98n 80n)
Xa a_a x_a ddl_a pwr_a vgnd pb_a vnb dut
Cl_a x_a 0 @CLOAD@

* leakage: A = 0 and A = VDDL, DC
Vpwr_l0 pwr_l0 0 1.8
Vpb_l0  pb_l0  0 1.8
Vddl_l0 ddl_l0 0 @VDDL@
Xl0 vgnd x_l0 ddl_l0 pwr_l0 vgnd pb_l0 vnb dut
Vpwr_l1 pwr_l1 0 1.8
Vpb_l1  pb_l1  0 1.8
Vddl_l1 ddl_l1 0 @VDDL@
Va_l1   a_l1   0 @VDDL@
Xl1 a_l1 x_l1 ddl_l1 pwr_l1 vgnd pb_l1 vnb dut

.control
set num_threads=1
op
let pp_l0 = -(i(vpwr_l0) + i(vpb_l0)) * 1.8
let pp_l1 = -(i(vpwr_l1) + i(vpb_l1)) * 1.8
let pd_l0 = -i(vddl_l0) * @VDDL@
let pd_l1 = -i(vddl_l1) * @VDDL@
echo "RESULT pp_l0_W $&pp_l0"
echo "RESULT pp_l1_W $&pp_l1"
echo "RESULT pd_l0_W $&pd_l0"
echo "RESULT pd_l1_W $&pd_l1"
echo "RESULT x_l0_V $&v(x_l0)"
echo "RESULT x_l1_V $&v(x_l1)"
tran 1p 81n
* settled X: before the first edge, before the second, at the end
meas tran x_pre find v(x_a) at=0.9n
meas tran x_mid find v(x_a) at=40.9n
meas tran x_end find v(x_a) at=80.9n
* A -> X delays, 50 % of VDDL to 50 % of VPWR
meas tran tp_rise trig v(a_a) val=@HALF_VDDL@ rise=1 targ v(x_a) val=0.9 rise=1
meas tran tp_fall trig v(a_a) val=@HALF_VDDL@ fall=1 targ v(x_a) val=0.9 fall=1
* charge from VPWR + VPB, from VDDL and from A's source in each 40 ns window (one X edge each)
meas tran q1_pwr integ i(vpwr_a) from=0.9n to=40.9n
meas tran q1_pb  integ i(vpb_a)  from=0.9n to=40.9n
meas tran q1_ddl integ i(vddl_a) from=0.9n to=40.9n
meas tran q1_in  integ i(va_a)   from=0.9n to=40.9n
meas tran q2_pwr integ i(vpwr_a) from=40.9n to=80.9n
meas tran q2_pb  integ i(vpb_a)  from=40.9n to=80.9n
meas tran q2_ddl integ i(vddl_a) from=40.9n to=80.9n
meas tran q2_in  integ i(va_a)   from=40.9n to=80.9n
* energies: VPWR + VPB at 1.8 V (the load's C.V^2 is in the rising edge's), VDDL at VDDL; A's source:
* the charge it delivers on A's rising edge times VDDL is what a VDDL driver draws per pair of edges
let ep1 = -(q1_pwr + q1_pb) * 1.8
let ep2 = -(q2_pwr + q2_pb) * 1.8
let ed1 = -q1_ddl * @VDDL@
let ed2 = -q2_ddl * @VDDL@
let qin1 = -q1_in
let qin2 = -q2_in
echo "RESULT x_pre_V $&x_pre"
echo "RESULT x_mid_V $&x_mid"
echo "RESULT x_end_V $&x_end"
echo "RESULT tp_rise_s $&tp_rise"
echo "RESULT tp_fall_s $&tp_fall"
echo "RESULT ep1_J $&ep1"
echo "RESULT ep2_J $&ep2"
echo "RESULT ed1_J $&ed1"
echo "RESULT ed2_J $&ed2"
echo "RESULT qin1_C $&qin1"
echo "RESULT qin2_C $&qin2"
quit
.endc
.end
