* margin_ls.spice -- the margin decks of a low-to-high level shifter (signoff/margin_ls.py).
* Three templates, each from its "*** deck NAME" line to the next: margin_ls.py fills the @...@ fields
* and writes one of them into a run folder with
*   models.spice  the kit's combined models at one section (char/models.sh)
*   dut.spice     subckt "dut" with ports A X VDDL VPWR VGND VPB VNB, bound by name to the netlist
*                 under test (VPB left open where the cell taps its VPWR well itself and has no VPB pin;
*                 any floating gate net gets a weak leak there, see margin_iso.py)
* Every deck: ngspice, one thread; gmin 1e-18 (char/models.sh: the default 1e-12 adds 1.8 pA per
* junction), gear integration. abstol: 1e-16 A in the static deck, so that sub-pA supply currents are
* converged figures; ngspice's default 1e-12 A in the sweep and mismatch decks, whose figures are
* voltages and delays (at 1e-16 the first time point of a 100-copy mismatch deck fails to converge on
* some runs of the same deck and not on others; at 1e-12 it runs, and runs alike every time).
* A swings at VDDL levels: a behavioural source A = v(vddl) * u, u the logic value (0/1) with
* @T_EDGE@ s edges (0-100 %), so A follows VDDL as an ideal driver of the VDDL domain would (the
* mismatch deck, at one fixed VDDL, drives A with the same wave from a PWL source).
* An analysis that fails ("Timestep too small", "doAnalyses") is a tool error (margin_ls_sim.py),
* never a failing sample or step.

*** deck sweep
* Lowest VDDL: X must follow A both ways. A rises at @E1@ s, falls at @E2@ s and rises again at @E3@ s;
* after each edge X must be past 90 % (rising) / below 10 % (falling) of VPWR from @WIN@ s after the
* edge until the next one (@PHASE@ s apart), with @LOAD@ F on X. VDDL steps down from VPWR by @STEP@ V;
* the sweep of a temperature ends at its first failing step (or at @FLOOR@ V).
* @CELL@: @NETLIST@
* corner @CORNER@, VPWR = VPB = @VPWR@ V, temperatures @TEMPS@ C
.title margin_ls sweep @CELL@ @CORNER@
.include models.spice
.include dut.spice
.option gmin=1e-18 abstol=1e-12 method=gear
Vgnd vgnd 0 0
Vnb vnb 0 0
Vpwr vpwr 0 @VPWR@
Vpb vpb 0 @VPWR@
Vvddl vddl 0 @VPWR@
Vu u 0 PWL(0 0 @E1@ 0 @E1B@ 1 @E2@ 1 @E2B@ 0 @E3@ 0 @E3B@ 1)
Ba a 0 V = v(vddl) * v(u)
Xs a x vddl vpwr vgnd vpb vnb dut
Cx x 0 @LOAD@
.control
set num_threads=1
foreach t @TEMPS@
  option temp=$t
  let k = 0
  let go = 1
  dowhile go > 0
    let v = @VPWR@ - k * @STEP@
    alter vvddl dc = $&v
    tran @T_STEP@ @T_STOP@ 0 @T_MAX@
    meas tran r1 min v(x) from=@W1@ to=@E2@
    meas tran f1 max v(x) from=@W2@ to=@E3@
    meas tran r2 min v(x) from=@W3@ to=@T_STOP@
    let tf = -1
    let tr = -1
    meas tran tf when v(x)=@HALF@ fall=1 from=@E2@ to=@E3@
    meas tran tr when v(x)=@HALF@ rise=1 from=@E3@ to=@T_STOP@
    echo "SWEEP $t $&v $&r1 $&f1 $&r2 $&tf $&tr"
    if (r1 < @HI@) | (f1 > @LO@) | (r2 < @HI@)
      let go = 0
    end
    let k = k + 1
    if (@VPWR@ - k * @STEP@) < (@FLOOR@ - 1e-6)
      let go = 0
    end
  end
end
echo "MARGIN done"
quit
.endc
.end

*** deck mc
* Mismatch: @N@ copies of the cell (each device draws its own mismatch at parse time: the kit's
* section @CORNER@, MC_MM_SWITCH = 1), seed @SEED@, all on the same A, VDDL = @VDDL@ V, VPWR = VPB =
* @VPWR@ V, @TEMP@ C, the sequence and windows of the sweep.
* @CELL@: @NETLIST@
.title margin_ls mc @CELL@ @CORNER@ samples @FIRST@..@LAST@
.include models.spice
.include dut.spice
.option gmin=1e-18 abstol=1e-12 method=gear seed=@SEED@
.temp @TEMP@
Vgnd vgnd 0 0
Vnb vnb 0 0
Vpwr vpwr 0 @VPWR@
Vpb vpb 0 @VPWR@
Vvddl vddl 0 @VDDL@
* VDDL is fixed here: A is a plain PWL source at VDDL levels, the same wave as the sweep's v(vddl) * u
* (a behavioural source driving 100 copies can fail ngspice's first time point: "Timestep too small")
Va a 0 PWL(0 0 @E1@ 0 @E1B@ @VDDL@ @E2@ @VDDL@ @E2B@ 0 @E3@ 0 @E3B@ @VDDL@)
@COPIES@
.control
set num_threads=1
tran @T_STEP@ @T_STOP@ 0 @T_MAX@
foreach k @KS@
  meas tran r1 min v(x$k) from=@W1@ to=@E2@
  meas tran f1 max v(x$k) from=@W2@ to=@E3@
  meas tran r2 min v(x$k) from=@W3@ to=@T_STOP@
  let tf = -1
  let tr = -1
  meas tran tf when v(x$k)=@HALF@ fall=1 from=@E2@ to=@E3@
  meas tran tr when v(x$k)=@HALF@ rise=1 from=@E3@ to=@T_STOP@
  echo "MC $k $&r1 $&f1 $&r2 $&tf $&tr"
end
echo "MARGIN done"
quit
.endc
.end

*** deck static
* Static currents and the VDDL ramp at one model section, every temperature; VDDL = @VDDL@ V,
* VPWR = VPB = @VPWR@ V. Each copy of the cell has its own VPWR, VPB and VDDL sources.
* dh, dl: A held at VDDL / 0 (DC operating point).
* th, tl: A switches 0 -> 1 -> 0 -> 1 (th) or 1 -> 0 -> 1 -> 0 (tl) at @E1@, @E2@, @E3@ s and
*         stays there until @S_STOP@ s: the settled current at the end, the state reached by switching.
* rh, rl: the same, then VDDL ramps @VDDL@ V -> 0 from @T_R0@ to @T_R1@ s and stays at 0 until
*         @S_STOP@ s (A falls with it in rh; ab, made from VDDL, falls in rl): X must hold.
* sh, sl: the same with a slow ramp, from @T_S0@ to @T_S1@ s (its displacement currents are far below
*         leakage, so the VPWR + VPB current is judged all along it).
* @CELL@: @NETLIST@
.title margin_ls static @CELL@ @CORNER@
.include models.spice
.include dut.spice
.option gmin=1e-18 abstol=1e-16 method=gear
Vgnd vgnd 0 0
Vnb vnb 0 0
Vuh uh 0 PWL(0 0 @E1@ 0 @E1B@ 1 @E2@ 1 @E2B@ 0 @E3@ 0 @E3B@ 1)
Vul ul 0 PWL(0 1 @E1@ 1 @E1B@ 0 @E2@ 0 @E2B@ 1 @E3@ 1 @E3B@ 0)
Vramp vddl_ramp 0 PWL(0 @VDDL@ @T_R0@ @VDDL@ @T_R1@ 0)
Vslow vddl_slow 0 PWL(0 @VDDL@ @T_S0@ @VDDL@ @T_S1@ 0)
@STATIC_COPIES@
.control
set num_threads=1
foreach t @TEMPS@
  option temp=$t
  op
@OP_MEAS@
  tran @S_STEP@ @S_STOP@ 0 @S_MAX@
@TRAN_MEAS@
end
echo "MARGIN done"
quit
.endc
.end
