"""The platform's antenna repair (flow/platform/minirail/config.mk) at work.

check_antenna_block()   the planted long net tests/cases/antenna_long (one nand2 276 um from its input port, routed
                        on met1-met3, so no jumper can break the wire): the flow must find a violation, insert a
                        diode and end with none; the block's sign-off (route DRC, taps, Magic and KLayout DRC, LVS
                        with the diode's CDL) must pass. Planted: the diode taken out of the routed block, the
                        antenna check must find the violation again; the diode taken out of the LVS netlist, LVS
                        must fail (the diode is compared, not ignored).
Run folders: build/flow/antenna_long (the flow), build/test/antenna_block (faults).
"""
import os
import re
import time

from harness import sh, record, fresh, last, TEST, ROOT
from checks.block import antenna_figures, block_env, describe_antennas, log_ints, run_of

CASE = "antenna_long"
CASE_DIR = os.path.join(ROOT, "tests", "cases", CASE)  # a block folder outside flow/blocks: BLOCK takes its path
SIGNOFF = [("route_drc.sh", "ROUTE_DRC"), ("check_taps.sh", "TAP_"), ("magic_drc_block.sh", "DRC_COUNT"),
           ("klayout_drc_block.sh", "KLAYOUT_DRC_COUNT"), ("lvs_block.sh", "LVS")]


def check_antenna_block():
    env = block_env(CASE_DIR)
    run, res = run_of(CASE)
    fresh(run)
    t0 = time.time()
    rc, out = sh(["flow/run_block.sh", run], env=env)
    if rc != 0 or not os.path.isfile(os.path.join(res, "6_final.gds")):
        record(f"planted long net {CASE}: OpenROAD flow to a routed GDS", False, out[-800:])
        return
    f = antenna_figures(CASE)
    record(f"planted long net {CASE}: the antenna check finds the long input net, the repair puts a diode on it, "
           "none left", (f["grt_found"] or 0) >= 1 and f["grt_diodes"] >= 1 and f["grt_left"] == 0
           and f["drt_nets"] == 0 and f["drt_pins"] == 0 and f["diodes"] == f["grt_diodes"],
           f"{describe_antennas(f)} ({time.time() - t0:.0f} s)")
    for script, want in SIGNOFF:
        rc, out = sh([f"flow/signoff/{script}", run], env=env)
        record(f"planted long net {CASE}, its diode in place: {script}", rc == 0, last(out, want))
    bad = fresh(os.path.join(TEST, "antenna_block"))
    rc, out = sh(["openroad", "-no_init", "-exit", "tests/antenna_drop.tcl"], env=dict(env, IN=os.path.join(res, "6_final.odb")))
    removed = log_ints(r"^removed (\d+) diodes", out)
    nets = log_ints(r"ANT-0002\] Found (\d+) net violations", out)
    record(f"fault caught: {CASE}'s diode taken out of the routed block (check_antennas)",
           bool(removed) and removed[0] >= 1 and bool(nets) and nets[-1] >= 1,
           f"{last(out, '^removed')}; {last(out, 'ANT-0002')}")
    lvs_v = os.path.join(run, "signoff", "lvs", f"{CASE}_lvs.v")
    cut = os.path.join(bad, f"{CASE}_no_diode.v")
    text = open(lvs_v).read()
    with open(cut, "w") as fh:
        fh.write(re.sub(r"^\s*minirail__diode_2\s+\S+\s*\(.*?\);\n", "", text, flags=re.M | re.S))
    rc, out = sh(["flow/signoff/lvs_block.sh", run], env=dict(env, LVS_VERILOG=cut, SIGNOFF_OUT=bad))
    record(f"fault caught: {CASE}'s diode taken out of the LVS netlist (lvs_block.sh)",
           rc == 1 and "minirail__diode_2" not in open(cut).read(), last(out, "LVS Final"))
