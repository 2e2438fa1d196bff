* tb_lsbuf_lh_1 -- minirail__lsbuf_lh_1 bench: tt, 25 C, VPWR = 1.8 V, VDDL = 1.2 V, 5 fF load.
* X = A: A swings 0..VDDL, X swings 0..VPWR. 20 ps A edges (0-100 %); delays from 50 % of VDDL on A to
* 50 % of VPWR on X, transitions 20-80 % of VPWR; energy per edge split into VPWR (the output side; the
* cell taps its VPWR n-well inside, so VPWR's current includes the well's: what VPWR + VPB is for the
* other cells) and VDDL (the input inverter and its own well); input capacitance = charge through the
* A source / VDDL; leakage per input state from every supply.
* e_avg_per_transition_J is the energy from ALL supplies (VPWR + VDDL; load C.V^2 included), the mean
* of X rise and fall; e_avg_vpwr_J and e_avg_vddl_J are its two parts.
* Run by cells/run_bench.sh in a run folder that holds:
*   models.spice  the kit's combined models, section tt (char/models.sh)
*   dut.spice     subckt "dut" with ports A X VDDL VPWR VGND VNB (the order of the .subckt line of
*                 lsbuf_lh_1.cdl), bound by name to the netlist under test (hand CDL or extracted)
.title tb_lsbuf_lh_1
.include models.spice
.include dut.spice
.temp 25
.option gmin=1e-18

* separate sources so VPWR and VDDL currents can be told apart (no VPB pin: the VPWR well is tapped inside)
Vpwr vpwr 0 1.8
Vddl vddl 0 1.2
Vgnd vgnd 0 0
Vnb  vnb  0 0
* A: low until 1 ns, rises to VDDL (X rises), high until 3 ns, falls (X falls); 20 ps edges
Va a 0 PULSE(0 1.2 1n 20p 20p 1.98n 4n)
Xdut a x vddl vpwr vgnd vnb dut
Cl x 0 5f

.control
set num_threads=1
tran 1p 5n
* function: X <= 10 % of VPWR with A low, >= 90 % with A high (settled)
meas tran x_a0 find v(x) at=0.9n
meas tran x_a1 find v(x) at=2.9n
meas tran x_a0b find v(x) at=4.9n
* 50 % delays (A at 0.6 V = 50 % of VDDL, X at 0.9 V = 50 % of VPWR), 20-80 % output transitions
meas tran tplh trig v(a) val=0.6 rise=1 targ v(x) val=0.9 rise=1
meas tran tphl trig v(a) val=0.6 fall=1 targ v(x) val=0.9 fall=1
meas tran tfall trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
meas tran trise trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
* supply charge per edge (VPWR, VDDL); each 2 ns window holds one edge
meas tran q1_pwr integ i(vpwr) from=0.9n to=2.9n
meas tran q1_dl  integ i(vddl) from=0.9n to=2.9n
meas tran q2_pwr integ i(vpwr) from=2.9n to=4.9n
meas tran q2_dl  integ i(vddl) from=2.9n to=4.9n
* charge drawn through the input source -> input capacitance (A swings VDDL)
meas tran qin_r integ i(va) from=0.9n to=2.9n
meas tran qin_f integ i(va) from=2.9n to=4.9n
let tpd = (tphl + tplh) / 2
let e_xrise_vpwr = -q1_pwr * 1.8
let e_xfall_vpwr = -q2_pwr * 1.8
let e_xrise_vddl = -q1_dl * 1.2
let e_xfall_vddl = -q2_dl * 1.2
let e_xrise = e_xrise_vpwr + e_xrise_vddl
let e_xfall = e_xfall_vpwr + e_xfall_vddl
let e_avg_vpwr = (e_xrise_vpwr + e_xfall_vpwr) / 2
let e_avg_vddl = (e_xrise_vddl + e_xfall_vddl) / 2
let e_avg = (e_xrise + e_xfall) / 2
let cin_rise = -qin_r / 1.2
let cin_fall = qin_f / 1.2
echo "RESULT x_a0_V $&x_a0"
echo "RESULT x_a1_V $&x_a1"
echo "RESULT x_a0_end_V $&x_a0b"
echo "RESULT tphl_s $&tphl"
echo "RESULT tplh_s $&tplh"
echo "RESULT tpd_s $&tpd"
echo "RESULT tfall_2080_s $&tfall"
echo "RESULT trise_2080_s $&trise"
echo "RESULT e_xrise_vpwr_J $&e_xrise_vpwr"
echo "RESULT e_xfall_vpwr_J $&e_xfall_vpwr"
echo "RESULT e_xrise_vddl_J $&e_xrise_vddl"
echo "RESULT e_xfall_vddl_J $&e_xfall_vddl"
echo "RESULT e_xrise_J $&e_xrise"
echo "RESULT e_xfall_J $&e_xfall"
echo "RESULT e_avg_vpwr_J $&e_avg_vpwr"
echo "RESULT e_avg_vddl_J $&e_avg_vddl"
echo "RESULT e_avg_per_transition_J $&e_avg"
echo "RESULT cin_rise_F $&cin_rise"
echo "RESULT cin_fall_F $&cin_fall"
set fok = 0
if x_a0 < 0.18 & x_a0b < 0.18 & x_a1 > 1.62
  set fok = 1
end
* leakage: DC operating points with A held low / high at VDDL levels (each supply shown apart)
alter Va dc=0
op
let il_pwr = -i(vpwr)
let il_dl = -i(vddl)
let pl0 = il_pwr * 1.8 + il_dl * 1.2
echo "RESULT x_op_a0_V $&v(x)"
echo "RESULT ileak_vpwr_a0_A $&il_pwr"
echo "RESULT ileak_vddl_a0_A $&il_dl"
echo "RESULT pleak_a0_W $&pl0"
* each op makes a new plot: carry the value over as text
set pl0_txt = "$&pl0"
if v(x) > 0.18
  set fok = 0
end
alter Va dc=1.2
op
let il_pwr = -i(vpwr)
let il_dl = -i(vddl)
let pl1 = il_pwr * 1.8 + il_dl * 1.2
let plavg = ($pl0_txt + pl1) / 2
echo "RESULT x_op_a1_V $&v(x)"
echo "RESULT ileak_vpwr_a1_A $&il_pwr"
echo "RESULT ileak_vddl_a1_A $&il_dl"
echo "RESULT pleak_a1_W $&pl1"
echo "RESULT pleak_avg_W $&plavg"
if v(x) < 1.62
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
