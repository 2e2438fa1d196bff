* tb_diode_2 -- minirail__diode_2 bench: tt, 25 C, VPWR = VPB = 1.8 V.
* Run by cells/run_bench.sh in a run folder that holds:
*   models.spice  the kit's combined models, section tt (char/models.sh)
*   dut.spice     subckt "dut" with ports DIODE VPWR VGND VPB VNB (CDL order), bound by name to the
*                 netlist under test (hand CDL or extracted; char/spicebind.py gives the kit diode um units)
* Four copies of the cell, each with its own pin source:
*   Xc  DIODE ramped 0 -> 1.8 V in 100 ps (20-80 % 60 ps) at 0.5 ns, back at 2.5 ns: capacitance
*       = the charge the source delivers over each edge / 1.8 V
*   Xr  DIODE held at 1.8 V: the diode's reverse current (the leakage a net pays for it)
*   Xf  10 uA pulled out of DIODE: the forward drop, the diode clamping the net below VGND
*   Xk  100 uA pulled out: the drop at a repair's charge current
.title tb_diode_2
.include models.spice
.include dut.spice
.temp 25
.option gmin=1e-18

Vgnd vgnd 0 0
Vnb  vnb  0 0
Vpwr vpwr 0 1.8
Vpb  vpb  0 1.8
Vc  dc 0 PWL(0 0 0.5n 0 0.6n 1.8 2.5n 1.8 2.6n 0)
Xc  dc vpwr vgnd vpb vnb dut
Vr  dr 0 1.8
Xr  dr vpwr vgnd vpb vnb dut
Xf  df vpwr vgnd vpb vnb dut
If  df 0 10u
Xk  dk vpwr vgnd vpb vnb dut
Ik  dk 0 100u

.control
set num_threads=1
op
let irev = -i(vr)
let vfwd = v(df)
let vfwd100 = v(dk)
echo "RESULT i_reverse_1v8_A $&irev"
echo "RESULT v_forward_10uA_V $&vfwd"
echo "RESULT v_forward_100uA_V $&vfwd100"
* function: a diode: under 1 pA reverse at 1.8 V, clamping 10 uA at -0.4 .. -1.0 V; a positive capacitance
set fok = 1
if irev > 1p | irev < 0
  set fok = 0
end
if vfwd > -0.4 | vfwd < -1.0
  set fok = 0
end
tran 1p 4.5n
meas tran q_rise integ i(vc) from=0.4n to=2.4n
meas tran q_fall integ i(vc) from=2.4n to=4.4n
let c_rise = -q_rise / 1.8
let c_fall = q_fall / 1.8
echo "RESULT c_rise_F $&c_rise"
echo "RESULT c_fall_F $&c_fall"
if c_rise < 0.1f | c_fall < 0.1f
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
