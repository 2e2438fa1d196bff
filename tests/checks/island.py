"""The two-supply block lv_island: a VDDL island beside 1.8 V logic through OpenROAD, its sign-off, its
extracted simulation at two VDDL values, and each check on a planted fault."""
import collections
import os
import re
import time

from harness import sh, record, fresh, last, cells, TEST, PY
from checks.block import block_env, char_cells, run_of, run_flow, sta_figures, tap_gate, slack_gate

BLOCK = "lv_island"   # flow/blocks/lv_island: an island on VDDL, every library cell used
RUN, RES = run_of(BLOCK)
ISLAND_ROW = "ROW_12"   # a row of the island (the top 4 of 15 core rows), for the tap gate
SIGNOFF = [("route_drc.sh", "ROUTE_DRC"), ("magic_drc_block.sh", "DRC_COUNT"),
           ("klayout_drc_block.sh", "KLAYOUT_DRC_COUNT")]


def check_island():
    env = block_env(BLOCK)
    if not run_flow(BLOCK, env, " with a VDDL island", "FLW-0953"):
        return
    every_cell()
    for script, want in SIGNOFF:
        rc, out = sh([f"flow/signoff/{script}", RUN], env=env)
        record(f"block {BLOCK}: {script}", rc == 0, last(out, want))
    rc, out = sh(["flow/signoff/check_taps.sh", RUN], env=env)
    domains = re.findall(r"^TAP_DOMAIN (\S+) rows \d+ max (\S+)", out, re.M)
    record(f"block {BLOCK}: check_taps.sh, tap distance in both domains", rc == 0 and len(domains) == 2,
           "; ".join(f"{d} max {m} um" for d, m in domains) + f" ({last(out, 'TAP_ROWS_OVER')})")
    rc, out = sh(["flow/signoff/lvs_block.sh", RUN], env=env)
    ports = top_ports()
    record(f"block {BLOCK}: lvs_block.sh, VDDL and VPWR separate nets", rc == 0 and {"VDDL", "VPWR", "VGND"} <= ports,
           f"{last(out, 'LVS Final')}; extracted top ports include {' '.join(sorted(ports & {'VDDL', 'VPWR', 'VGND'}))}")
    rc, out = sh(["flow/signoff/supply_block.sh", RUN], env=env)
    record(f"block {BLOCK}: supply_block.sh, island cells on VDDL, the top on VPWR, every shifter's VDDL on VDDL",
           rc == 0, f"{last(out, '^SUPPLY island')}; {last(out, 'SUPPLY_MASTERS island')}")
    rc, out = sh(["flow/signoff/sta_block.sh", RUN], env=env)
    setup, hold, period = sta_figures(out)
    top = {k: last(out, f"^STA_{k} ").split()[-1] if last(out, f"^STA_{k} ") else "?"
           for k in ("TOP_SETUP_SLACK", "TOP_HOLD_SLACK", "CROSSING_SETUP_SLACK")}
    record(f"block {BLOCK}: OpenSTA at 1.80 V with the OpenRCX SPEF, worst setup and hold slack >= 0 (sta_block.sh)",
           rc == 0, f"setup {setup:+.4f} ns, hold {hold:+.4f} ns at the SDC's {period} ns; the top's own paths "
           f"setup {top['TOP_SETUP_SLACK']} ns, hold {top['TOP_HOLD_SLACK']} ns; through the shifters setup "
           f"{top['CROSSING_SETUP_SLACK']} ns (island cells at 1.80 V)" if rc in (0, 1) else out[-800:])
    rc, out = sh(["flow/signoff/rtl_sim_block.sh", RUN], env=env)
    record(f"block {BLOCK}: routed netlist against the RTL in Icarus (rtl_sim_block.sh)", rc == 0,
           last(out, "^RTL_SIM vectors") if rc in (0, 1) else out[-800:])
    rc, out = sh(["flow/signoff/sdc_spec_block.sh", RUN], env=env)
    record(f"block {BLOCK}: SDC against flow/blocks/{BLOCK}/spec.md (sdc_spec_block.sh)", rc == 0,
           last(out, "^SDC_SPEC values") if rc in (0, 1) else out[-800:])
    from checks import island_sim
    island_sim.check_island_sim(RUN)
    t0 = time.time()
    island_faults(env)
    tap_gate(env, BLOCK, row=ISLAND_ROW, where=" in an island row")
    slack_gate(env, setup, period, BLOCK)
    island_sim.check_island_sim_faults(RUN)
    bad_island_input(env)
    print(f"block {BLOCK}: planted faults, gates and bad input took {time.time() - t0:.0f} s", flush=True)


def every_cell():
    """Every cell folder's cell among the routed block's components (6_final.def: tap and fill too); and the
    same check on a copy of the DEF without one cell's components, which must report it missing."""
    # an antenna cell stands only where the router's repair needs one (tests/checks/antenna_block.py shows it placed)
    spec = char_cells()
    want = [c for c, _ in cells() if spec.get(c, {}).get("kind") != "antenna"]
    text = open(os.path.join(RES, "6_final.def")).read()
    missing, used = cells_missing(text, want)
    record(f"block {BLOCK}: every cell of the library in the routed block ({len(want)} cells)", not missing,
           (f"missing {' '.join(missing)}; " if missing else "") + " ".join(f"{c} {used[c]}" for c in want))
    gone = "tie_1"
    missing, _ = cells_missing(re.sub(rf"^\s*-\s+\S+\s+minirail__{gone}\b.*\n", "", text, flags=re.M), want)
    record(f"fault caught: every {gone} taken out of {BLOCK}'s DEF (the every-cell check)", missing == [gone],
           f"missing {' '.join(missing) or 'nothing'}")


def cells_missing(def_text, want):
    """The cells of want without a component in the DEF text, and the component counts."""
    used = collections.Counter(re.findall(r"^\s*-\s+\S+\s+minirail__(\w+)", def_text, re.M))
    return [c for c in want if not used[c]], used


def top_ports():
    """The ports of the Magic-extracted block's top subcircuit (lvs_block.sh's netlist)."""
    path = os.path.join(RUN, "signoff", "lvs", f"{BLOCK}_extracted.spice")
    text = open(path).read() if os.path.isfile(path) else ""
    m = re.search(rf"^\.subckt\s+{BLOCK}\b(.*(?:\n\+.*)*)", text, re.M)
    return set(m.group(1).replace("\n+", " ").split()) if m else set()


def island_faults(env):
    """Each island check on a planted fault must fail, for its own reason (the SUPPLY_BAD line it names)."""
    bad = fresh(os.path.join(TEST, "fault_island"))
    env = dict(env, SIGNOFF_OUT=bad)
    odb = os.path.join(RES, "6_final.odb")
    m = re.search(r"^\s*minirail__\w+\s+\\(u_island/\S+)", open(os.path.join(RES, "6_final.v")).read(), re.M)
    island_cell = m.group(1) if m else "(no island cell in 6_final.v)"
    for name, plant, want in (
            (f"an island cell's power pin on VPWR ({island_cell} VPWR)", dict(INST=island_cell, PIN="VPWR", NET="VPWR"),
             f"{island_cell} (minirail__"),
            ("a shifter's VDDL pin on VPWR (u_ls1 VDDL)", dict(INST="u_ls1", PIN="VDDL", NET="VPWR"), "VDDL on VPWR, not VDDL"),
            ("a top cell's power pin on VDDL (u_iso0 VPWR)", dict(INST="u_iso0", PIN="VPWR", NET="VDDL"), "VPWR on VDDL, not VPWR"),
            ("an island output into a top cell without a level shifter (u_iso0 A on u_ls0's A)",
             dict(INST="u_iso0", PIN="A", NET_OF="u_ls0:A"), "drives top cell u_iso0 without a level shifter"),
            ("an island output on an output port without a level shifter (q[0] on u_ls0's A)",
             dict(PORT="q[0]", NET_OF="u_ls0:A"), "drives the output port q[0] without a level shifter"),
            (f"a level shifter's output into the island ({island_cell} A on u_ls0's X)",
             dict(INST=island_cell, PIN="A", NET_OF="u_ls0:X"), f"output drives island cell {island_cell}"),
            ("a top cell driving a level shifter's input (u_ls0 A on u_iso1's X)", dict(INST="u_ls0", PIN="A", NET_OF="u_iso1:X"),
             "drives u_ls0's input"),
            ("a top cell placed in the island's rows (u_iso2 at 9.66, 35.70 um)", dict(INST="u_iso2", MOVE="9.66 35.70"),
             "u_iso2: a top cell placed inside the island")):
        faulty = os.path.join(bad, re.sub(r"\W+", "_", name)[:60] + ".odb")
        rc, planted = sh(["openroad", "-no_init", "-exit", "tests/plant_supply.tcl"], env=dict(env, IN=odb, OUT=faulty, **plant))
        rc, out = sh(["flow/signoff/supply_block.sh", RUN], env=dict(env, ODB=faulty)) if "PLANT " in planted else (2, planted)
        hit = last(out, f"^SUPPLY_BAD .*{re.escape(want)}")
        record(f"fault caught: {name} (supply_block.sh)", rc == 1 and bool(hit),
               f"{last(planted, 'PLANT')}; {hit or last(out, 'SUPPLY_BAD|SUPPLY_RESULT|PLANT_ERROR')}")
    # one VDDL strap to a shifter cut out of the GDS: its VDDL pin floats, LVS must fail
    cut = os.path.join(bad, "strap_cut.gds")
    rc, plant = sh([PY, "tests/plant_strap.py", os.path.join(RES, "6_final.gds"), os.path.join(RES, "6_final.def"),
                    env["MINIRAIL_LEF"], "u_ls1", cut])
    rc, out = sh(["flow/signoff/lvs_block.sh", RUN], env=dict(env, GDS=cut)) if rc == 0 else (rc, plant)
    record("fault caught: one VDDL strap to a level shifter cut in the GDS (lvs_block.sh)", rc == 1,
           f"{last(plant, 'PLANT') or plant[-300:]}; {last(out, 'LVS Final')}")


def bad_island_input(env):
    """A wrong island setup stops the flow at the floorplan with the platform's message, exit != 0; the supply
    check of a block without an island is a tool error (exit 2)."""
    run = fresh(os.path.join(TEST, "bad_island"))
    for var, value, want in (("MINIRAIL_ISLAND", "u_nothing", "no instance under MINIRAIL_ISLAND u_nothing/"),
                             ("MINIRAIL_ISLAND_ROWS", "5", "must be an even number"),
                             ("MINIRAIL_ISLAND_ROWS", "four", "is not a number of rows")):
        rc, out = sh(["flow/run_block.sh", os.path.join(run, f"{var}_{value}"), f"{var}={value}", "floorplan"], env=env)
        record(f"bad input: {var} = {value} stops the flow with the island's error", rc != 0 and want in out,
               last(out, "FLW-095"))
    rc, out = sh(["flow/signoff/supply_block.sh", run], env=dict(env, BLOCK="alu8", SIGNOFF_OUT=run))
    record("bad input: supply_block.sh on a block without an island (alu8)", rc == 2 and "no MINIRAIL_ISLAND_NET" in out,
           last(out, "SUPPLY_ERROR"))
