"""The routed block: the OpenROAD flow on the library, its sign-off, and each sign-off on a planted fault."""
import collections
import json
import os
import re
import time

from harness import sh, record, fresh, last, cells, TEST, BUILD, ROOT, ENV, PY, LIB
from checks import netlist as netlist_check

BLOCK = "alu8"   # flow/blocks/alu8: must use every logic cell of the library
RUN = os.path.join(BUILD, "flow", BLOCK)
RES = os.path.join(RUN, "results", "minirail", BLOCK, "base")
TAP_LIMIT = 13.8   # um, flow/signoff/check_taps.sh: half the template's tap_pitch_max
SLACK_LIMIT = 0     # ns, flow/signoff/sta_block.sh: worst setup and hold slack
STEP = 0.01        # ns: the SDC period gate puts the slack this far either side of the limit
SIGNOFF = [("route_drc.sh", "ROUTE_DRC"), ("check_taps.sh", "TAP_"), ("magic_drc_block.sh", "DRC_COUNT"),
           ("klayout_drc_block.sh", "KLAYOUT_DRC_COUNT"), ("lvs_block.sh", "LVS")]


def run_of(block):
    """The block's build folder (flow/run_block.sh's WORK_HOME) and its ORFS results folder."""
    run = os.path.join(BUILD, "flow", block)
    return run, os.path.join(run, "results", "minirail", block, "base")


def block_env(block=BLOCK, **extra):
    lib = os.path.join(BUILD, "lib")
    return dict(ENV, MINIRAIL_LEF=os.path.join(lib, "minirail.lef"), MINIRAIL_LIB=os.path.join(lib, LIB),
                MINIRAIL_GDS=os.path.join(lib, "minirail.gds"), MINIRAIL_CDL=os.path.join(lib, "minirail.cdl"),
                NUM_CORES="1", BLOCK=block, **extra)


def figures(block=BLOCK):
    """Instances, cell area and utilisation of the routed block from ORFS's final report metrics."""
    run, _ = run_of(block)
    d = json.load(open(os.path.join(run, "logs", "minirail", block, "base", "6_report.json")))
    g = lambda k: d.get(f"finish__design__{k}", 0)
    return (f"{g('instance__count')} instances ({g('instance__count__class:tap_cell')} taps; "
            f"+{g('instance__count__class:fill_cell')} fill), cell area {g('instance__area'):.1f} um^2, "
            f"utilisation {100 * g('instance__utilization'):.1f} % of {g('core__area'):.0f} um^2")


def sta_figures(out):
    """(setup slack, hold slack, clock period) in ns from sta_block.sh's output, None where missing."""
    f = lambda pat: float(m.group(1)) if (m := re.search(pat, out, re.M)) else None
    return f(r"^STA_SETUP_SLACK (\S+)"), f(r"^STA_HOLD_SLACK (\S+)"), f(r"^STA_CLOCK \S+ period (\S+)")


def run_flow(block, env, what="", note=""):
    """The block's OpenROAD flow into a fresh build folder, recorded; True if it left a routed GDS."""
    run, res = run_of(block)
    fresh(run)
    t0 = time.time()
    rc, out = sh(["flow/run_block.sh", run], env=env)
    ok = rc == 0 and os.path.isfile(os.path.join(res, "6_final.gds"))
    record(f"block {block}: OpenROAD flow to a routed GDS{what}", ok,
           f"{time.time() - t0:.0f} s" + (f"; {figures(block)}" + (f"; {last(out, note)}" if note else "") if ok else ""))
    if not ok:
        print(out[-3000:])
    return ok


def check_block():
    env = block_env()
    if not run_flow(BLOCK, env):
        return
    netlist = os.path.join(RES, "6_final.v")
    logic = block_cells()
    missing, used = cells_missing(netlist, logic)
    record(f"block {BLOCK}: every logic cell in the routed netlist ({len(logic)} cells)", not missing,
           (f"missing {' '.join(missing)}; " if missing else "") + " ".join(f"{c} {used[c]}" for c in logic))
    for script, want in SIGNOFF:
        t0 = time.time()
        rc, out = sh([f"flow/signoff/{script}", RUN], env=env)
        record(f"block {BLOCK}: {script}", rc == 0, f"{last(out, want)} ({time.time() - t0:.1f} s)")
    record_antennas(BLOCK)
    t0 = time.time()
    rc, out = sh(["flow/signoff/sta_block.sh", RUN], env=env)
    setup, hold, period = sta_figures(out)
    record(f"block {BLOCK}: OpenSTA with the OpenRCX SPEF, worst setup and hold slack >= {SLACK_LIMIT} ns "
           "(sta_block.sh)", rc == 0,
           f"setup {setup:+.4f} ns, hold {hold:+.4f} ns at the SDC's {period} ns ({time.time() - t0:.1f} s)"
           if rc in (0, 1) else out[-800:])
    t0 = time.time()
    rc, out = sh(["flow/signoff/rtl_sim_block.sh", RUN], env=env)
    record(f"block {BLOCK}: routed netlist against the RTL in Icarus (rtl_sim_block.sh)", rc == 0,
           f"{last(out, '^RTL_SIM vectors')} ({time.time() - t0:.1f} s)" if rc in (0, 1) else out[-800:])
    rc, out = sh(["flow/signoff/sdc_spec_block.sh", RUN], env=env)
    record(f"block {BLOCK}: SDC against flow/blocks/{BLOCK}/spec.md (sdc_spec_block.sh)", rc == 0,
           last(out, "^SDC_SPEC values") if rc in (0, 1) else out[-800:])
    t0 = time.time()
    block_faults(env)
    netlist_check.check_block_lvs_reads(env, RUN, BLOCK)
    tap_gate(env)
    slack_gate(env, setup, period)
    bad_block_input(env)
    print(f"block {BLOCK}: planted faults, gates and bad input took {time.time() - t0:.0f} s", flush=True)


def char_cells():
    """char/cells.json: each cell's description (kind, isolation, level_shifter...)."""
    return json.load(open(os.path.join(ROOT, "char", "cells.json")))


def block_cells():
    """The logic cells the block must use: all but the isolation cells and level shifters, which only
    the power intent places (the platform's DONT_USE_CELLS; tests/checks/upf.py covers the isolation
    cells, tests/checks/island.py's lv_island uses every cell)."""
    spec = char_cells()
    interface = ("isolation", "level_shifter")
    return [c for c, is_logic in cells() if is_logic and not any(k in spec.get(c, {}) for k in interface)]


def log_ints(pattern, text):
    """Every whole number a log line matching pattern (one group) reports."""
    return [int(x) for x in re.findall(pattern, text, re.M)]


def antenna_figures(block):
    """{grt_found, grt_jumpers, grt_diodes, grt_left, drt_nets, drt_pins, diodes} from the block's logs and DEF."""
    run, res = run_of(block)
    logs = os.path.join(run, "logs", "minirail", block, "base")
    grt = open(os.path.join(logs, "5_1_grt.log")).read()
    repair = grt[grt.find("Repair antennas..."):]
    found = log_ints(r"GRT-0012\] Found (\d+) antenna violations", repair)
    drt = open(os.path.join(logs, "5_2_route.log")).read()
    nets, pins = log_ints(r"ANT-0002\] Found (\d+) net violations", drt), log_ints(r"ANT-0001\] Found (\d+) pin violations", drt)
    diodes = len(re.findall(r"^\s*-\s+\S+\s+minirail__diode_2\b", open(os.path.join(res, "6_final.def")).read(), re.M))
    return {"grt_found": found[0] if found else None, "grt_left": found[-1] if found else None,
            "grt_jumpers": sum(log_ints(r"GRT-0302\] Inserted (\d+) jumpers", repair)),
            "grt_diodes": sum(log_ints(r"GRT-0015\] Inserted (\d+) diodes", repair)),
            "drt_nets": nets[-1] if nets else None, "drt_pins": pins[-1] if pins else None, "diodes": diodes}


def describe_antennas(f):
    return (f"after global routing {f['grt_found']} violations, {f['grt_jumpers']} jumpers and {f['grt_diodes']} diodes "
            f"inserted, {f['grt_left']} left; after detailed routing {f['drt_nets']} net and {f['drt_pins']} pin "
            f"violations; {f['diodes']} minirail__diode_2 in 6_final.def")


def record_antennas(block):
    """One record for a block the tests route anyway (alu8: no net needs a diode); tests/checks/antenna_block.py
    shows the repair at work on a planted long net."""
    f = antenna_figures(block)
    record(f"block {block}: check_antennas after global and detailed routing, none left", f["grt_left"] == 0
           and f["drt_nets"] == 0 and f["drt_pins"] == 0 and f["diodes"] == f["grt_diodes"], describe_antennas(f))


def masters(netlist):
    """Instances per minirail cell (without the minirail__ prefix) in a structural Verilog netlist."""
    text = open(netlist).read()
    return collections.Counter(re.findall(r"^\s*minirail__(\w+)\s+\S+\s*\(", text, re.M))


def cells_missing(netlist, want):
    """The cells of want that the netlist does not instantiate, and the instance counts."""
    used = masters(netlist)
    return [c for c in want if used[c] == 0], used


def block_faults(env):
    """Each block check on a planted fault must fail."""
    bad = fresh(os.path.join(TEST, "fault_block"))
    # the cell-use check: a cell the routed netlist does not instantiate must be reported
    netlist = os.path.join(RES, "6_final.v")
    logic = block_cells()
    missing, _ = cells_missing(netlist, logic + ["absent_1"])
    record("fault caught: a logic cell absent from the block (cell list + absent_1)", "absent_1" in missing,
           f"missing {' '.join(missing) or 'nothing'}")
    # ... and a netlist in which one cell's instances became another cell
    gone = logic[-1]
    swapped = os.path.join(bad, "cell_swapped.v")
    with open(swapped, "w") as f:
        f.write(re.sub(rf"\bminirail__{gone}\b", f"minirail__{logic[0]}", open(netlist).read()))
    missing, _ = cells_missing(swapped, logic)
    record(f"fault caught: every {gone} of the block became {logic[0]}", gone in missing,
           f"missing {' '.join(missing) or 'nothing'}")
    env = dict(env, SIGNOFF_OUT=bad)
    # a met1 speck in the final GDS: both DRC decks must flag it
    speck = os.path.join(bad, "speck.gds")
    sh([PY, "tests/plant.py", "speck", os.path.join(RES, "6_final.gds"), speck])
    for script, want in [("magic_drc_block.sh", "DRC_COUNT"), ("klayout_drc_block.sh", "KLAYOUT_DRC_COUNT")]:
        rc, out = sh([f"flow/signoff/{script}", RUN], env=dict(env, GDS=speck))
        record(f"fault caught: met1 speck in the block ({script})", rc == 1, last(out, want))
    # the routed netlist with two inverters' inputs swapped: LVS must fail
    rewired = os.path.join(bad, "rewired.v")
    sh([PY, "tests/plant.py", "rewire", os.path.join(RUN, "signoff", "lvs", f"{BLOCK}_lvs.v"), rewired])
    rc, out = sh(["flow/signoff/lvs_block.sh", RUN], env=dict(env, LVS_VERILOG=rewired))
    record("fault caught: block netlist rewired (lvs_block.sh)", rc == 1, last(out, "LVS"))
    # one violation in the detailed router's report
    rpt = os.path.join(bad, "5_route_drc.rpt")
    with open(rpt, "w") as f:
        f.write("violation type: Short\n  srcs: net1 net2\n  bbox = ( 10, 10 ) - ( 10.1, 10.1 ) on Layer met1\n")
    rc, out = sh(["flow/signoff/route_drc.sh", RUN], env=dict(env, ROUTE_DRC_RPT=rpt))
    record("fault caught: a detailed-route violation (route_drc.sh)", rc == 1, last(out, "ROUTE_DRC"))
    # the placed block without its taps
    no_taps = os.path.join(bad, "no_taps.odb")
    sh(["openroad", "-no_init", "-exit", "tests/remove_taps.tcl"], env=dict(env, IN=os.path.join(RES, "6_final.odb"), OUT=no_taps))
    rc, out = sh(["flow/signoff/check_taps.sh", RUN], env=dict(env, ODB=no_taps))
    record("fault caught: taps removed from the block (check_taps.sh)", rc == 1, last(out, "TAP_ROWS_OVER"))
    # one routing shape that is the only link of a signal net, removed from the final GDS: LVS must fail
    cut = os.path.join(bad, "net_cut.gds")
    rc, plant = sh([PY, "tests/block_plant.py", "cut", os.path.join(RES, "6_final.gds"), cut])
    rc, out = sh(["flow/signoff/lvs_block.sh", RUN], env=dict(env, GDS=cut)) if rc == 0 else (rc, plant)
    record("fault caught: a routed net cut in the block's GDS (lvs_block.sh)", rc == 1,
           f"{last(plant, 'PLANT') or plant[-300:]}; {last(out, 'LVS Final')}")
    # one gate of the routed netlist with another function: the RTL comparison must fail
    gate = os.path.join(bad, "gate_swapped.v")
    rc, plant = sh([PY, "tests/block_plant.py", "gate", netlist, gate, "nand2_1", "nor2_1"])
    rc, out = sh(["flow/signoff/rtl_sim_block.sh", RUN], env=dict(env, NETLIST=gate)) if rc == 0 else (rc, plant)
    record("fault caught: a nand2_1 of the routed netlist made nor2_1 (rtl_sim_block.sh)", rc == 1,
           f"{last(plant, 'PLANT')}; {last(out, '^RTL_SIM vectors')}")
    # the synthesized block with one cell input cut loose: the platform's post-synthesis hook must stop it
    for cut, want in ((1, 1), (0, 0)):
        rc, out = sh(["openroad", "-no_init", "-exit", "tests/post_synth_gate.tcl"],
                     env=dict(env, IN=os.path.join(RES, "1_synth.odb"), CUT=str(cut),
                              HOOK="flow/platform/minirail/post_synth.tcl"))
        name = ("fault caught: a floating cell input after synthesis (post_synth.tcl, FLW-0900)" if cut else
                "post_synth.tcl passes the synthesized block as it is")
        record(name, rc == want and (("FLW-0900" in out) == bool(cut)), last(out, "FLW-0900|post-synthesis check"))
    # the SDC's output loads changed by 1 fF: the SDC no longer says what spec.md says
    sdc = os.path.join(bad, "load_36fF.sdc")
    text = open(os.path.join("flow", "blocks", BLOCK, "constraint.sdc")).read()
    with open(sdc, "w") as f:
        f.write(re.sub(r"^set_load 0\.035 ", "set_load 0.036 ", text, flags=re.M))
    rc, out = sh(["flow/signoff/sdc_spec_block.sh", RUN], env=dict(env, SDC=sdc))
    record("fault caught: the SDC's 35 fF output loads made 36 fF (sdc_spec_block.sh)", rc == 1,
           f"{last(out, 'SDC_SPEC differs')}; {last(out, '^SDC_SPEC values')}")


def tap_gate(env, block=BLOCK, row="", where=""):
    """The tap distance gate: a cell 0.01 um past the limit on either side of its tap fails, 0.01 um inside passes
    (in the row named row, default the first)."""
    brun, res = run_of(block)
    run = fresh(os.path.join(TEST, f"gate_taps_{block}"))
    for side in ("left", "right"):
        for dist, want_fail in ((TAP_LIMIT + 0.01, True), (TAP_LIMIT - 0.01, False)):
            odb = os.path.join(run, f"{side}_{dist:.2f}.odb")
            sh(["openroad", "-no_init", "-exit", "tests/tap_gate.tcl"],
               env=dict(env, IN=os.path.join(res, "6_final.odb"), OUT=odb, DIST=f"{dist:.2f}", SIDE=side, ROW=row))
            rc, out = sh(["flow/signoff/check_taps.sh", brun], env=dict(env, ODB=odb, SIGNOFF_OUT=run))
            ok = rc == 1 if want_fail else rc == 0
            record(f"gate: a cell {dist:.2f} um {side} of its tap{where} ({'past' if want_fail else 'inside'} "
                   f"{TAP_LIMIT} um) {'fails' if want_fail else 'passes'} check_taps.sh", ok,
                   last(out, "TAP_DOMAIN ISLAND" if row else "TAP_MAX_DIST") or last(out, "TAP_MAX_DIST"))


def slack_gate(env, setup, period, block=BLOCK):
    """The slack gate: the block's SDC with the clock period moved so that the worst setup slack is STEP past
    the limit fails sta_block.sh, STEP inside it passes. The same past-the-limit SDC fails the spec check."""
    brun, _ = run_of(block)
    run = fresh(os.path.join(TEST, f"gate_slack_{block}"))
    if setup is None or period is None:
        record(f"gate: {block}'s SDC period just past the slack limit", False, "no slack from the clean run")
        return
    sdc = os.path.join("flow", "blocks", block, "constraint.sdc")
    for delta, want_fail in ((-STEP, True), (STEP, False)):
        p = round(period - (setup - SLACK_LIMIT) + delta, 4)
        shrunk = os.path.join(run, f"period_{p:.4f}.sdc")
        rc, plant = sh([PY, "tests/block_plant.py", "period", sdc, shrunk, f"{p:.4f}"])
        rc, out = sh(["flow/signoff/sta_block.sh", brun], env=dict(env, SDC=shrunk, SIGNOFF_OUT=run))
        got = sta_figures(out)[0]
        ok = rc == 1 if want_fail else rc == 0
        record(f"gate: {block}'s SDC period {p:.4f} ns ({'past' if want_fail else 'inside'} the {SLACK_LIMIT} ns slack limit by "
               f"{STEP} ns) {'fails' if want_fail else 'passes'} sta_block.sh", ok,
               f"setup slack {got:+.4f} ns" if got is not None else out[-500:])
        if want_fail:
            rc, out = sh(["flow/signoff/sdc_spec_block.sh", brun], env=dict(env, SDC=shrunk, SIGNOFF_OUT=run))
            record(f"fault caught: {block}'s SDC period {p:.4f} ns against spec.md (sdc_spec_block.sh)", rc == 1,
                   last(out, "SDC_SPEC differs"))


def bad_block_input(env):
    """Bad input to the flow and the new sign-off steps: a clear error, exit 2, nothing passes."""
    run = fresh(os.path.join(TEST, "bad_block"))
    env = dict(env, SIGNOFF_OUT=run)
    # the block on a Liberty without the tie cell (the library's Liberty with minirail__tie_1 cut out)
    lib = os.path.join(run, LIB)
    with open(lib, "w") as f:
        f.write(without_cell(open(env["MINIRAIL_LIB"]).read(), "minirail__tie_1"))
    rc, out = sh(["flow/run_block.sh", os.path.join(run, "flow")], env=dict(env, MINIRAIL_LIB=lib))
    record("bad input: a Liberty without minirail__tie_1 stops the flow with the config's error",
           rc != 0 and "needs the tie cell minirail__tie_1" in out, last(out, "minirail__tie_1"))
    sdc = os.path.join(run, "no_output_delay.sdc")
    with open(sdc, "w") as f:
        f.write("create_clock -name vclk -period 4.5\nset_input_delay 0.2 -clock vclk [all_inputs]\n")
    rc, out = sh(["flow/signoff/sta_block.sh", RUN], env=dict(env, SDC=sdc))
    record("bad input: an SDC without output delays (sta_block.sh)", rc == 2 and "unconstrained" in out,
           last(out, "STA ERROR"))
    spef = os.path.join(run, "empty.spef")
    open(spef, "w").close()
    rc, out = sh(["flow/signoff/sta_block.sh", RUN], env=dict(env, SPEF=spef))
    record("bad input: an empty SPEF (sta_block.sh)", rc == 2, last(out, "STA ERROR|missing"))
    spec = os.path.join(run, "spec_no_table.md")
    with open(spec, "w") as f:
        f.write("# alu8\n\nno constraint table\n")
    rc, out = sh(["flow/signoff/sdc_spec_block.sh", RUN], env=dict(env, SPEC=spec))
    record("bad input: a spec.md without its constraint table (sdc_spec_block.sh)", rc == 2,
           last(out, "SDC_SPEC ERROR"))
    rc, out = sh(["flow/signoff/rtl_sim_block.sh", RUN], env=dict(env, NETLIST=os.path.join(RES, "1_synth.odb")))
    record("bad input: a netlist that is not Verilog (rtl_sim_block.sh)", rc == 2, last(out, "RTL_SIM ERROR"))


def without_cell(liberty, cell):
    """Liberty text without the group cell (<cell>) { ... } (unchanged if it has none)."""
    m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", liberty, re.M)
    if not m:
        return liberty
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(liberty[i], 0)
        i += 1
        if depth == 0:
            return liberty[:m.start()] + liberty[i:]
