"""The routed block: the OpenROAD flow on the library, its sign-off, and each sign-off on a planted fault."""
import collections
import os
import re
import time

from harness import sh, record, fresh, last, cells, TEST, BUILD, ENV, PY, LIB

BLOCK = "alu8"   # flow/blocks/alu8: must use every logic cell of the library
RUN = os.path.join(BUILD, "flow", BLOCK)
RES = os.path.join(RUN, "results", "minirail", BLOCK, "base")
TAP_LIMIT = 13.8   # um, flow/signoff/check_taps.sh: half the template's tap_pitch_max


def block_env(**extra):
    lib = os.path.join(BUILD, "lib")
    return dict(ENV, MINIRAIL_LEF=os.path.join(lib, "minirail.lef"), MINIRAIL_LIB=os.path.join(lib, LIB),
                MINIRAIL_GDS=os.path.join(lib, "minirail.gds"), NUM_CORES="1", **extra)


def check_block():
    fresh(RUN)
    env = block_env()
    t0 = time.time()
    rc, out = sh(["flow/run_block.sh", RUN], env=env)
    record(f"block {BLOCK}: OpenROAD flow to a routed GDS", rc == 0 and os.path.isfile(
        os.path.join(RES, "6_final.gds")), f"{time.time() - t0:.0f} s")
    if rc != 0:
        print(out[-3000:])
        return
    netlist = os.path.join(RES, "6_final.v")
    logic = [c for c, is_logic in cells() if is_logic]
    missing, used = cells_missing(netlist, logic)
    record(f"block {BLOCK}: every logic cell in the routed netlist ({len(logic)} cells)", not missing,
           (f"missing {' '.join(missing)}; " if missing else "") + " ".join(f"{c} {used[c]}" for c in logic))
    for script, want in [("route_drc.sh", "ROUTE_DRC"), ("check_taps.sh", "TAP_"), ("magic_drc_block.sh", "DRC_COUNT"),
                         ("klayout_drc_block.sh", "KLAYOUT_DRC_COUNT"), ("lvs_block.sh", "LVS")]:
        rc, out = sh([f"flow/signoff/{script}", RUN], env=env)
        record(f"block {BLOCK}: {script}", rc == 0, last(out, want))
    block_faults(env)
    tap_gate(env)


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
    logic = [c for c, is_logic in cells() if is_logic]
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


def tap_gate(env):
    """The tap distance gate: a cell 0.01 um past the limit on either side of its tap fails, 0.01 um inside passes."""
    run = fresh(os.path.join(TEST, "gate_taps"))
    for side in ("left", "right"):
        for dist, want_fail in ((TAP_LIMIT + 0.01, True), (TAP_LIMIT - 0.01, False)):
            odb = os.path.join(run, f"{side}_{dist:.2f}.odb")
            sh(["openroad", "-no_init", "-exit", "tests/tap_gate.tcl"],
               env=dict(env, IN=os.path.join(RES, "6_final.odb"), OUT=odb, DIST=f"{dist:.2f}", SIDE=side))
            rc, out = sh(["flow/signoff/check_taps.sh", RUN], env=dict(env, ODB=odb, SIGNOFF_OUT=run))
            ok = rc == 1 if want_fail else rc == 0
            record(f"gate: a cell {dist:.2f} um {side} of its tap ({'past' if want_fail else 'inside'} {TAP_LIMIT} um) "
                   f"{'fails' if want_fail else 'passes'} check_taps.sh", ok, last(out, "TAP_MAX_DIST"))
