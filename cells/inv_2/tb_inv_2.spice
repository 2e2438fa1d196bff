* tb_inv_2 -- minirail__inv_2 bench: tt, 25 C, VPWR = 1.8 V, 5 fF load.
* Y = !A; same stimulus, measurements and RESULT names as tb_inv_1.spice, plus pleak_avg_W.
* Run by cells/run_bench.sh in a run folder that holds:
*   models.spice  the kit's combined models, section tt (char/models.sh)
*   dut.spice     subckt "dut" with ports A Y VPWR VGND VPB VNB (the order of the .subckt
*                 line of inv_2.cdl), bound by name to the netlist under test (hand CDL or extracted)
.title tb_inv_2
.include models.spice
.include dut.spice
.temp 25
.option gmin=1e-18

* separate sources so VPWR and n-well (VPB) currents can be told apart
Vpwr vpwr 0 1.8
Vpb  vpb  0 1.8
Vgnd vgnd 0 0
Vnb  vnb  0 0
* A: low until 1 ns, rises (Y falls), high until 3 ns, falls (Y rises); 20 ps edges
Va a 0 PULSE(0 1.8 1n 20p 20p 1.98n 4n)
Xdut a y vpwr vgnd vpb vnb dut
Cl y 0 5f

.control
set num_threads=1
tran 1p 5n
* function: Y >= 90 % of VPWR with A low, <= 10 % with A high (settled)
meas tran y_a0 find v(y) at=0.9n
meas tran y_a1 find v(y) at=2.9n
meas tran y_a0b find v(y) at=4.9n
* 50 % delays, 20-80 % output transitions
meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran tfall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran trise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
* supply charge (VPWR + VPB) per edge; each 2 ns window holds one edge
meas tran q1_pwr integ i(vpwr) from=0.9n to=2.9n
meas tran q1_pb  integ i(vpb)  from=0.9n to=2.9n
meas tran q2_pwr integ i(vpwr) from=2.9n to=4.9n
meas tran q2_pb  integ i(vpb)  from=2.9n to=4.9n
* charge drawn through the input source -> input capacitance
meas tran qin_r integ i(va) from=0.9n to=2.9n
meas tran qin_f integ i(va) from=2.9n to=4.9n
let tpd = (tphl + tplh) / 2
let e_yfall = -(q1_pwr + q1_pb) * 1.8
let e_yrise = -(q2_pwr + q2_pb) * 1.8
let e_avg = (e_yrise + e_yfall) / 2
let cin_rise = -qin_r / 1.8
let cin_fall = qin_f / 1.8
echo "RESULT y_a0_V $&y_a0"
echo "RESULT y_a1_V $&y_a1"
echo "RESULT y_a0_end_V $&y_a0b"
echo "RESULT tphl_s $&tphl"
echo "RESULT tplh_s $&tplh"
echo "RESULT tpd_s $&tpd"
echo "RESULT tfall_2080_s $&tfall"
echo "RESULT trise_2080_s $&trise"
echo "RESULT e_yrise_J $&e_yrise"
echo "RESULT e_yfall_J $&e_yfall"
echo "RESULT e_avg_per_transition_J $&e_avg"
echo "RESULT cin_rise_F $&cin_rise"
echo "RESULT cin_fall_F $&cin_fall"
set fok = 0
if y_a0 > 1.62 & y_a0b > 1.62 & y_a1 < 0.18
  set fok = 1
end
* leakage: DC operating points with A held low / high (VPWR and VPB shown apart)
alter Va dc=0
op
let il_pwr = -i(vpwr)
let il_pb = -i(vpb)
let pl0 = (il_pwr + il_pb) * 1.8
echo "RESULT y_op_a0_V $&v(y)"
echo "RESULT ileak_vpwr_a0_A $&il_pwr"
echo "RESULT ileak_vpb_a0_A $&il_pb"
echo "RESULT pleak_a0_W $&pl0"
* each op makes a new plot: carry the value over as text
set pl0_txt = "$&pl0"
if v(y) < 1.62
  set fok = 0
end
alter Va dc=1.8
op
let il_pwr = -i(vpwr)
let il_pb = -i(vpb)
let pl1 = (il_pwr + il_pb) * 1.8
let plavg = ($pl0_txt + pl1) / 2
echo "RESULT y_op_a1_V $&v(y)"
echo "RESULT ileak_vpwr_a1_A $&il_pwr"
echo "RESULT ileak_vpb_a1_A $&il_pb"
echo "RESULT pleak_a1_W $&pl1"
echo "RESULT pleak_avg_W $&plavg"
if v(y) > 0.18
  set fok = 0
end
if $fok > 0
  echo "FUNCTION PASS"
else
  echo "FUNCTION FAIL"
end
quit
.endc
.end
