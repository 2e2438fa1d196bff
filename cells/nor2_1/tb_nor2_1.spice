* tb_nor2_1 -- minirail__nor2_1 bench: tt, 25 C, VPWR = 1.8 V, 5 fF load.
* Y = !(A | B). Arcs of A and of B, each with the other input at its non-controlling value (low); all four input vectors checked settled (transient) and at DC.
* Run by cells/run_bench.sh in a run folder that holds:
*   models.spice  the kit's combined models, section tt (char/models.sh)
*   dut.spice     subckt "dut" with ports A B Y VPWR VGND VPB VNB (the order of the .subckt
*                 line of nor2_1.cdl), bound by name to the netlist under test (hand CDL or extracted)
.title tb_nor2_1
.include models.spice
.include dut.spice
.temp 25
.option gmin=1e-18

* separate sources so VPWR and n-well (VPB) currents can be told apart
Vpwr vpwr 0 1.8
Vpb  vpb  0 1.8
Vgnd vgnd 0 0
Vnb  vnb  0 0
* 20 ps edges (0-100 %), one per 2 ns window; AB = 01 (Y = 0) checked at 0.9 ns, then
*   1 ns  B falls (B arc, A = 0): Y rises; AB = 00 checked at 2.9 ns
*   3 ns  A rises (A arc, B = 0): Y falls; AB = 10 checked at 4.9 ns
*   5 ns  A falls (A arc, B = 0): Y rises; AB = 00 checked at 6.9 ns
*   7 ns  B rises (B arc, A = 0): Y falls; AB = 01 checked at 8.9 ns
*   9 ns  A rises (B = 1, no arc): Y stays 0; AB = 11 checked at 10.9 ns
Va a 0 PWL(0 0 3n 0 3.02n 1.8 5n 1.8 5.02n 0 9n 0 9.02n 1.8)
Vb b 0 PWL(0 1.8 1n 1.8 1.02n 0 7n 0 7.02n 1.8)
Xdut a b y vpwr vgnd vpb vnb dut
Cl y 0 5f

.control
set num_threads=1
tran 1p 11n
* function: settled Y at the end of each window, >= 90 % or <= 10 % of VPWR
meas tran y_v0 find v(y) at=0.9n
meas tran y_v1 find v(y) at=2.9n
meas tran y_v2 find v(y) at=4.9n
meas tran y_v3 find v(y) at=6.9n
meas tran y_v4 find v(y) at=8.9n
meas tran y_v5 find v(y) at=10.9n
* 50 % delays and 20-80 % output transitions of each arc edge (td picks the window)
meas tran tplh_b trig v(b) val=0.9 td=0.9n fall=1 targ v(y) val=0.9 td=0.9n rise=1
meas tran trise_b trig v(y) val=0.36 td=0.9n rise=1 targ v(y) val=1.44 td=0.9n rise=1
meas tran tphl_a trig v(a) val=0.9 td=2.9n rise=1 targ v(y) val=0.9 td=2.9n fall=1
meas tran tfall_a trig v(y) val=1.44 td=2.9n fall=1 targ v(y) val=0.36 td=2.9n fall=1
meas tran tplh_a trig v(a) val=0.9 td=4.9n fall=1 targ v(y) val=0.9 td=4.9n rise=1
meas tran trise_a trig v(y) val=0.36 td=4.9n rise=1 targ v(y) val=1.44 td=4.9n rise=1
meas tran tphl_b trig v(b) val=0.9 td=6.9n rise=1 targ v(y) val=0.9 td=6.9n fall=1
meas tran tfall_b trig v(y) val=1.44 td=6.9n fall=1 targ v(y) val=0.36 td=6.9n fall=1
* supply charge (VPWR + VPB) and input-source charge per window
meas tran qp1 integ i(vpwr) from=0.9n to=2.9n
meas tran qb1 integ i(vpb) from=0.9n to=2.9n
meas tran qi1 integ i(vb) from=0.9n to=2.9n
meas tran qp3 integ i(vpwr) from=2.9n to=4.9n
meas tran qb3 integ i(vpb) from=2.9n to=4.9n
meas tran qi3 integ i(va) from=2.9n to=4.9n
meas tran qp5 integ i(vpwr) from=4.9n to=6.9n
meas tran qb5 integ i(vpb) from=4.9n to=6.9n
meas tran qi5 integ i(va) from=4.9n to=6.9n
meas tran qp7 integ i(vpwr) from=6.9n to=8.9n
meas tran qb7 integ i(vpb) from=6.9n to=8.9n
meas tran qi7 integ i(vb) from=6.9n to=8.9n
meas tran qp9 integ i(vpwr) from=8.9n to=10.9n
meas tran qb9 integ i(vpb) from=8.9n to=10.9n
meas tran qi9 integ i(va) from=8.9n to=10.9n
let tpd = (tplh_b + tphl_a + tplh_a + tphl_b) / 4
let e_yrise_b = -(qp1 + qb1) * 1.8
let e_yfall_a = -(qp3 + qb3) * 1.8
let e_yrise_a = -(qp5 + qb5) * 1.8
let e_yfall_b = -(qp7 + qb7) * 1.8
let e_avg = (e_yrise_b + e_yfall_a + e_yrise_a + e_yfall_b) / 4
let e_noswitch = -(qp9 + qb9) * 1.8
let cin_b_fall = qi1 / 1.8
let cin_a_rise = -qi3 / 1.8
let cin_a_fall = qi5 / 1.8
let cin_b_rise = -qi7 / 1.8
echo "RESULT y_01_at_0p9ns_V $&y_v0"
echo "RESULT y_00_at_2p9ns_V $&y_v1"
echo "RESULT y_10_at_4p9ns_V $&y_v2"
echo "RESULT y_00_at_6p9ns_V $&y_v3"
echo "RESULT y_01_at_8p9ns_V $&y_v4"
echo "RESULT y_11_at_10p9ns_V $&y_v5"
echo "RESULT tphl_a_s $&tphl_a"
echo "RESULT tplh_a_s $&tplh_a"
echo "RESULT tphl_b_s $&tphl_b"
echo "RESULT tplh_b_s $&tplh_b"
echo "RESULT tpd_s $&tpd"
echo "RESULT tfall_a_2080_s $&tfall_a"
echo "RESULT trise_a_2080_s $&trise_a"
echo "RESULT tfall_b_2080_s $&tfall_b"
echo "RESULT trise_b_2080_s $&trise_b"
echo "RESULT e_yfall_a_J $&e_yfall_a"
echo "RESULT e_yrise_a_J $&e_yrise_a"
echo "RESULT e_yfall_b_J $&e_yfall_b"
echo "RESULT e_yrise_b_J $&e_yrise_b"
echo "RESULT e_avg_per_transition_J $&e_avg"
echo "RESULT e_a_noswitch_J $&e_noswitch"
echo "RESULT cin_a_rise_F $&cin_a_rise"
echo "RESULT cin_a_fall_F $&cin_a_fall"
echo "RESULT cin_b_rise_F $&cin_b_rise"
echo "RESULT cin_b_fall_F $&cin_b_fall"
set fok = 1
if y_v0 > 0.18
  set fok = 0
end
if y_v1 < 1.62
  set fok = 0
end
if y_v2 > 0.18
  set fok = 0
end
if y_v3 < 1.62
  set fok = 0
end
if y_v4 > 0.18
  set fok = 0
end
if y_v5 > 0.18
  set fok = 0
end
* leakage: DC operating points for the four input states (VPWR and VPB shown apart)
alter Va dc=0
alter Vb dc=0
op
let il_pwr = -i(vpwr)
let il_pb = -i(vpb)
let pl00 = (il_pwr + il_pb) * 1.8
echo "RESULT y_op_00_V $&v(y)"
echo "RESULT ileak_vpwr_00_A $&il_pwr"
echo "RESULT ileak_vpb_00_A $&il_pb"
echo "RESULT pleak_00_W $&pl00"
set pl00_txt = "$&pl00"
if v(y) < 1.62
  set fok = 0
end
alter Va dc=0
alter Vb dc=1.8
op
let il_pwr = -i(vpwr)
let il_pb = -i(vpb)
let pl01 = (il_pwr + il_pb) * 1.8
echo "RESULT y_op_01_V $&v(y)"
echo "RESULT ileak_vpwr_01_A $&il_pwr"
echo "RESULT ileak_vpb_01_A $&il_pb"
echo "RESULT pleak_01_W $&pl01"
set pl01_txt = "$&pl01"
if v(y) > 0.18
  set fok = 0
end
alter Va dc=1.8
alter Vb dc=0
op
let il_pwr = -i(vpwr)
let il_pb = -i(vpb)
let pl10 = (il_pwr + il_pb) * 1.8
echo "RESULT y_op_10_V $&v(y)"
echo "RESULT ileak_vpwr_10_A $&il_pwr"
echo "RESULT ileak_vpb_10_A $&il_pb"
echo "RESULT pleak_10_W $&pl10"
set pl10_txt = "$&pl10"
if v(y) > 0.18
  set fok = 0
end
alter Va dc=1.8
alter Vb dc=1.8
op
let il_pwr = -i(vpwr)
let il_pb = -i(vpb)
let pl11 = (il_pwr + il_pb) * 1.8
echo "RESULT y_op_11_V $&v(y)"
echo "RESULT ileak_vpwr_11_A $&il_pwr"
echo "RESULT ileak_vpb_11_A $&il_pb"
echo "RESULT pleak_11_W $&pl11"
set pl11_txt = "$&pl11"
if v(y) > 0.18
  set fok = 0
end
* each op makes a new plot: the states' values come over as text
let plavg = ($pl00_txt + $pl01_txt + $pl10_txt + $pl11_txt) / 4
echo "RESULT pleak_avg_W $&plavg"
if $fok > 0
  echo "FUNCTION PASS"
else
  echo "FUNCTION FAIL"
end
quit
.endc
.end
