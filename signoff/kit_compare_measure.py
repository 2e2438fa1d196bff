"""The measurement behind the README's tables against the kit: for each cell, our figures (the generator's
report, our LEF, our Magic-extracted netlist) and the kit counterpart's (its LEF, its netlist extracted from
the kit's GDS read in place), and the bench of the cell's kind run on both: the logic-cell bench
(kit_compare_logic.py), the tie bench (kit_compare_tie.py), the isolation bench (kit_compare_iso.py) or the
level-shifter bench (kit_compare_ls.py).  At most `jobs` Magic / ngspice processes at a time.
"""
import concurrent.futures as cf
import os
import sys
import time

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from kit_compare_common import (PREFIX, ROOT, SUPPLIES, ToolError, extract_kit, kit_files, kit_functions,  # noqa: E402
                                kit_name, kit_ties, lef_size, parse_report, stimuli, subckt_ports)
from kit_compare_iso import ISO, iso_function, simulate_iso  # noqa: E402
from kit_compare_logic import simulate, summarize  # noqa: E402
from kit_compare_ls import LS, LS_OPTIONAL, ls_data, ls_ports, ls_ports_fit, simulate_ls_all  # noqa: E402
from kit_compare_tie import simulate_tie  # noqa: E402


def measure(cells, build, rundir, jobs, kit_only=False, netlists=None):
    """{cell: figures}: ours and the kit cell's, or (kit_only) the kit cell's alone.  netlists: {cell: path}
    of our netlists to bench instead of <build>/pex/<c>/ (a trial: such a cell needs no report or LEF)."""
    netlists = netlists or {}
    k = kit_files()
    for what, path in k.items():
        if not os.path.isfile(path):
            raise ToolError(f"no kit {what} at {path}")
    funcs = kit_functions(k["lib"], cells)
    ties = kit_ties(k["lib"], cells)
    figs, tasks = {}, []
    for c in cells:
        rep = os.path.join(build, "cells", c, "report.txt")
        pex = netlists.get(c) or os.path.join(build, "pex", c, f"{PREFIX}{c}.pex.spice")
        lef = os.path.join(build, "cells", c, f"{PREFIX}{c}.lef")
        f = {"cell": c}
        if kit_only:
            ksize = lef_size(k["lef"], kit_name(c))
            if not ksize or c not in funcs:
                raise ToolError(f"no kit cell {kit_name(c)} with a single-output function")
            inputs, output, function = funcs[c]
            if c in LS:
                data = ls_data(c, inputs, output, function)
                f.update(ls=True, kit=kit_name(c), area_kit=ksize[0] * ksize[1], data=data, output=output,
                         low=LS[c][0], kit_low=LS[c][1], function=function)
                figs[c] = f
                tasks.append((c, "kit", None, kit_name(c), None, output, None, None, (data, LS[c][1])))
                continue
            if c in ISO:
                data, fn = iso_function(c, inputs, function)
                f.update(iso=True, kit=kit_name(c), area_kit=ksize[0] * ksize[1], data=data, enable=ISO[c][0],
                         kit_enable=ISO[c][1], output=output, function=function)
                figs[c] = f
                tasks.append((c, "kit", None, kit_name(c), None, output, None, (data, ISO[c][1], 0, fn)))
                continue
            stim = stimuli(inputs, function)
            f.update(kit=kit_name(c), area_kit=ksize[0] * ksize[1], inputs=inputs, output=output, function=function,
                     stimuli=[{"pin": p, "held": h, "inverting": inv} for p, h, inv in stim])
            figs[c] = f
            tasks.append((c, "kit", None, kit_name(c), inputs, output, stim, None))
            continue
        trial = c in netlists and not os.path.isfile(rep)   # a netlist given, the cell not built
        if not os.path.isfile(rep) and not trial:
            raise ToolError(f"{c}: no {rep} (make cells)")
        if not trial:
            f.update(parse_report(rep))
        size = lef_size(lef, PREFIX + c) if os.path.isfile(lef) else None
        if not size and not trial:
            raise ToolError(f"{c}: no SIZE of {PREFIX}{c} in {lef}")
        f["area_ours"] = size[0] * size[1] if size else None
        if not os.path.isfile(pex):
            raise ToolError(f"{c}: no extracted netlist {pex} (make pex)")
        gds = os.path.join(build, "cells", c, f"{PREFIX}{c}.gds")
        if os.path.isfile(gds) and os.path.getmtime(pex) < os.path.getmtime(gds):
            print(f"KIT_COMPARE warning: {pex} is older than {gds} (make pex)", flush=True)
        ksize = lef_size(k["lef"], kit_name(c))
        f["area_kit"] = ksize[0] * ksize[1] if ksize else None
        f["kit"] = kit_name(c) if ksize else None
        figs[c] = f
        # the bench needs the kit cell, a combinational single-output function and the same ports;
        # without them the row keeps the report's and the LEFs' figures and says why in a note
        if not ksize:
            f["no_bench"] = f"no kit cell {kit_name(c)}"
            continue
        if c in LS:
            # a level shifter: a supply more than the first table's bench binds (ours VDDL, the kit's
            # LOWLVPWR) and A swinging to it only; the level-shifter bench instead
            if c not in funcs:
                f["no_bench"] = f"{kit_name(c)} has no single combinational output in the kit's tt Liberty"
                continue
            inputs, output, function = funcs[c]
            try:
                data = ls_data(c, inputs, output, function)
            except ToolError as e:
                f["no_bench"] = str(e)
                continue
            ours_ports = subckt_ports(pex, PREFIX + c)
            if not ls_ports_fit(ours_ports, data, output, LS[c][0])[0]:
                f["no_bench"] = (f"our ports {' '.join(ours_ports)} are not {' '.join(ls_ports(data, output, LS[c][0]))} "
                                 f"(less any of {', '.join(LS_OPTIONAL)})")
                continue
            f.update(ls=True, data=data, output=output, low=LS[c][0], kit_low=LS[c][1], function=function)
            tasks.append((c, "ours", pex, PREFIX + c, None, output, None, None, (data, LS[c][0])))
            tasks.append((c, "kit", None, kit_name(c), None, output, None, None, (data, LS[c][1])))
            continue
        if c in ISO:
            # an isolation cell: the kit's counterpart has SLEEP where ours has EN (SLEEP = !EN), so the
            # first table's bench (ports bound by name) does not fit; the isolation bench instead
            if c not in funcs:
                f["no_bench"] = f"{kit_name(c)} has no single combinational output in the kit's tt Liberty"
                continue
            inputs, output, function = funcs[c]
            en, kit_en = ISO[c]
            try:
                data, fn = iso_function(c, inputs, function)
            except ToolError as e:
                f["no_bench"] = str(e)
                continue
            ours_ports = subckt_ports(pex, PREFIX + c)
            want = [data, en, output] + SUPPLIES
            if sorted(p_.upper() for p_ in ours_ports) != sorted(p_.upper() for p_ in want):
                f["no_bench"] = f"our ports {' '.join(ours_ports)} are not {' '.join(want)}"
                continue
            f.update(iso=True, data=data, enable=en, kit_enable=kit_en, output=output, function=function)
            tasks.append((c, "ours", pex, PREFIX + c, None, output, None, (data, en, 1, fn)))
            tasks.append((c, "kit", None, kit_name(c), None, output, None, (data, kit_en, 0, fn)))
            continue
        if c in ties:
            # a tie cell: no delay or energy; the tie bench (static power, levels under load) instead
            # the bench's order: the output of constant 1, then that of constant 0
            outs = [p_ for p_, f_ in ties[c] if f_.strip() == "1"] + [p_ for p_, f_ in ties[c] if f_.strip() == "0"]
            if len(outs) != 2 or len(ties[c]) != 2:
                f["no_bench"] = f"{kit_name(c)}: outputs {ties[c]}, the tie bench wants one 1 and one 0"
                continue
            ours_ports = subckt_ports(pex, PREFIX + c)
            if sorted(p_.upper() for p_ in ours_ports) != sorted(p_.upper() for p_ in outs + SUPPLIES):
                f["no_bench"] = f"our ports {' '.join(ours_ports)} are not the kit's {' '.join(outs + SUPPLIES)}"
                continue
            f.update(tie=dict(ties[c]), outputs=outs)
            tasks.append((c, "ours", pex, PREFIX + c, outs, None, None, None))
            tasks.append((c, "kit", None, kit_name(c), outs, None, None, None))
            continue
        if c not in funcs:
            f["no_bench"] = f"{kit_name(c)} has no single combinational output in the kit's tt Liberty"
            continue
        inputs, output, function = funcs[c]
        ours_ports = subckt_ports(pex, PREFIX + c)
        if sorted(p.upper() for p in ours_ports) != sorted(p.upper() for p in inputs + [output] + SUPPLIES):
            f["no_bench"] = f"our ports {' '.join(ours_ports)} are not the kit's {' '.join(inputs + [output] + SUPPLIES)}"
            continue
        f.update(inputs=inputs, output=output, function=function)
        try:
            stim = stimuli(inputs, function)
        except ToolError as e:
            f["no_bench"] = str(e)
            continue
        f["stimuli"] = [{"pin": p, "held": h, "inverting": inv} for p, h, inv in stim]
        tasks.append((c, "ours", pex, PREFIX + c, inputs, output, stim, None))
        tasks.append((c, "kit", None, kit_name(c), inputs, output, stim, None))

    def job(c, side, netlist, subckt, inputs, output, stim, iso, ls=None):
        t0 = time.time()
        if netlist is None:
            netlist = extract_kit(c, os.path.join(rundir, "kit", c))
        if ls:    # a level shifter: (data input, low supply), the bench at every VDDL
            data, low = ls
            res = simulate_ls_all(netlist, subckt, data, output, low, os.path.join(rundir, "sim", side, c, "ls"))
            print(f"KIT_COMPARE {c} {side}: level-shifter bench, {time.time() - t0:.1f} s", flush=True)
            return c, side, netlist, res
        if iso:   # an isolation cell: (data input, enable, the enable's open level, function)
            data, enable, open_level, fn = iso
            res = simulate_iso(netlist, subckt, data, enable, output, open_level, fn, os.path.join(rundir, "sim", side, c, "iso"))
            print(f"KIT_COMPARE {c} {side}: isolation bench, {time.time() - t0:.1f} s", flush=True)
            return c, side, netlist, res
        if stim is None:   # a tie cell
            res = simulate_tie(netlist, subckt, inputs, os.path.join(rundir, "sim", side, c, "tie"))
            print(f"KIT_COMPARE {c} {side}: tie bench, {time.time() - t0:.1f} s", flush=True)
            return c, side, netlist, res
        per = {}
        for s in stim:
            per[s[0]] = simulate(netlist, subckt, inputs, output, s, os.path.join(rundir, "sim", side, c, s[0]))
        print(f"KIT_COMPARE {c} {side}: {len(stim)} bench run(s), {time.time() - t0:.1f} s", flush=True)
        return c, side, netlist, summarize(per)

    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        for fut in [pool.submit(job, *t) for t in tasks]:
            c, side, netlist, res = fut.result()
            figs[c][f"netlist_{side}"] = os.path.relpath(netlist, ROOT) if netlist.startswith(ROOT) else netlist
            figs[c][f"{side}_res"] = res
    for f in figs.values():
        for side in ("ours", "kit"):
            res = f.get(f"{side}_res")
            if f.get("ls"):   # its rows are made from the results by kit_compare_ls.ls_rows
                continue
            if f.get("iso"):
                for key, k_res, unit in (("tpd_a", "tpd_s", 1e12), ("tpd_a_rise", "tp_rise_s", 1e12),
                                         ("tpd_a_fall", "tp_fall_s", 1e12), ("ea", "ea_J", 1e15),
                                         ("een0", "een0_J", 1e15), ("een1", "een1_J", 1e15), ("leak", "leak_W", 1e12)):
                    f[f"{key}_{side}"] = res[k_res] * unit if res else None
                continue
            if f.get("tie"):
                f[f"pstatic_{side}"] = res["pstatic_W"] * 1e15 if res else None
                f[f"hi_drop_{side}"] = res["hi_drop_V"] * 1e3 if res else None
                f[f"lo_rise_{side}"] = res["lo_rise_V"] * 1e3 if res else None
                continue
            f[f"tpd_{side}"] = res["tpd_s"] * 1e12 if res else None
            f[f"e_{side}"] = res["e_J"] * 1e15 if res else None
    return figs

