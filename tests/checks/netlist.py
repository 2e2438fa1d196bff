"""The library netlist (`make netlist`: build/lib/minirail.cdl and its SPICE copy): every cell folder's subckt in
it as the folder's CDL has it, ngspice reads the SPICE copy with the kit's models, flow/library_netlist.py
refuses bad cell netlists, and block LVS (lvs_block.sh) reads it: each shown on a planted fault."""
import os
import re
import sys

from harness import sh, record, fresh, last, cells, TEST, BUILD, ROOT, PY

sys.path.insert(0, os.path.join(ROOT, "signoff"))
from diode_cards import convert  # noqa: E402  the kit diode's card as ngspice takes it (the SPICE copy's form)

CDL = os.path.join(BUILD, "lib", "minirail.cdl")
SPICE = os.path.join(BUILD, "lib", "minirail.spice")
PLANT_CELL = "nand2_1"   # the cell the planted faults take out or rewire


def subckts(text):
    """{name: [body lines, .subckt to .ends, blank lines and comments left out]} of a netlist's text."""
    out, name = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w or line.lstrip().startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            name = w[1]
            out.setdefault(name, []).append([])
        if name:
            out[name][-1].append(" ".join(w))
        if w[0].lower() == ".ends":
            name = None
    return out


def differences(netlist_text, what, spice=False):
    """What the netlist lacks or holds otherwise than the cell folders' CDL files (for the SPICE copy, their
    diode cards in ngspice's form): a list of strings."""
    got, bad = subckts(netlist_text), []
    want = {}
    for c, _ in cells():
        text = open(os.path.join(ROOT, "cells", c, f"{c}.cdl")).read()
        want.update(subckts(convert(text, "ngspice") if spice else text))
    for name, bodies in sorted(want.items()):
        if name not in got:
            bad.append(f"{what} has no subckt {name}")
        elif len(got[name]) != 1:
            bad.append(f"{what} has {len(got[name])} subckts {name}")
        elif got[name][0] != bodies[0]:
            bad.append(f"{what}'s {name} differs from its cell folder's CDL")
    bad += [f"{what} has {name}, which no cell folder has" for name in sorted(set(got) - set(want))]
    return bad


def without_subckt(text, cell):
    return re.sub(rf"(?ms)^\.subckt minirail__{cell}\b.*?^\.ends\b[^\n]*\n", "", text)


def rewired(text, cell):
    """The cell's last pfet with its drain moved from the output Y to the inner net sn (nand2_1: a short to VPWR)."""
    body = re.search(rf"(?ms)^\.subckt minirail__{cell}\b.*?^\.ends\b", text).group(0)
    pfets = [l for l in body.splitlines() if "pfet" in l and l.split()[1] == "Y"]
    new = body.replace(pfets[-1], pfets[-1].replace(" Y ", " sn ", 1))
    return text.replace(body, new)


def check_library_netlist():
    run = fresh(os.path.join(TEST, "library_netlist"))
    if not (os.path.isfile(CDL) and os.path.isfile(SPICE)):
        record("library netlist: build/lib/minirail.cdl and minirail.spice (make library)", False, "missing")
        return
    n = len(cells())
    for path in (CDL, SPICE):
        bad = differences(open(path).read(), os.path.basename(path), spice=path == SPICE)
        record(f"library netlist: {os.path.basename(path)} holds every cell folder's subckt as its CDL has it ({n} cells)",
               not bad, "; ".join(bad[:5]) or f"{len(subckts(open(path).read()))} subckts")
    text = open(CDL).read()
    bad = differences(without_subckt(text, PLANT_CELL), "minirail.cdl")
    record(f"fault caught: the library netlist without {PLANT_CELL}'s subckt", any(PLANT_CELL in b for b in bad),
           "; ".join(bad) or "no difference found")
    bad = differences(rewired(text, PLANT_CELL), "minirail.cdl")
    record(f"fault caught: a device of {PLANT_CELL} rewired in the library netlist", any(PLANT_CELL in b for b in bad),
           "; ".join(bad) or "no difference found")
    spice_reads(run)
    bad_cell_netlists(run)


def spice_reads(run):
    """ngspice reads the SPICE copy with the kit's models: inv_1 inverts (A = 0 and 1.8 V, DC), and diode_2's
    diode, 1.8 V reverse, leaks under 1 nA (its card in the kit diode subckt's form)."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "combined", "sky130.lib.spice")
    deck = os.path.join(run, "inv_1.spice")
    with open(deck, "w") as f:
        f.write(f"* minirail.spice read by ngspice\n.lib {models} tt\n.include {SPICE}\nVP vp 0 1.8\n"
                "VL lo 0 0\nVH hi 0 1.8\nX0 lo y0 vp 0 vp 0 minirail__inv_1\nX1 hi y1 vp 0 vp 0 minirail__inv_1\n"
                "VD d 0 1.8\nX2 d vp 0 vp 0 minirail__diode_2\n.control\nop\nprint v(y0) v(y1) i(VD)\n.endc\n.end\n")
    rc, out = sh(["ngspice", "-b", deck], cwd=run)
    v = {(m[0] or m[1]): m[2] for m in re.findall(r"^(?:v\((y[01])\)|i\((vd)\))\s*=\s*(\S+)", out, re.M)}
    ok = rc == 0 and {"y0", "y1", "vd"} <= set(v) and float(v["y0"]) > 1.7 and float(v["y1"]) < 0.1 \
        and abs(float(v["vd"])) < 1e-9
    record("library netlist: ngspice reads minirail.spice with the kit's models (inv_1 at A = 0 and 1.8 V, "
           "diode_2 at 1.8 V reverse)", ok,
           f"Y = {v.get('y0', '?')} V and {v.get('y1', '?')} V, diode {v.get('vd', '?')} A" if v else out[-400:])


def bad_cell_netlists(run):
    """flow/library_netlist.py on a cell netlist it must refuse: exit 2 naming the file and line, nothing written."""
    cases = {
        "wrong_name": (".subckt minirail__inv_9 A Y VPWR VGND VPB VNB\n.ends\n", ":1:"),
        "no_ends": ("* a cell\n.subckt minirail__no_ends A Y VPWR VGND VPB VNB\nXM Y A VGND VNB n w=1 l=0.15\n", ":2:"),
        "two_subckts": (".subckt minirail__two_subckts A\n.ends\n.subckt minirail__other A\n.ends\n", ":3:"),
        "cdl_comment": (".subckt minirail__cdl_comment A Y VPWR VGND VPB VNB\nXM Y A VGND VNB n w=1 l=0.15 $ note\n.ends\n", ":2:"),
    }
    for case, (text, where) in cases.items():
        d = fresh(os.path.join(run, case))
        src = os.path.join(d, f"{case}.cdl")
        open(src, "w").write(text)
        out_cdl, out_spice = os.path.join(d, "out.cdl"), os.path.join(d, "out.spice")
        rc, out = sh([PY, "flow/library_netlist.py", "--cdl", out_cdl, "--spice", out_spice, src])
        ok = rc == 2 and f"{case}.cdl{where}" in out and not os.path.exists(out_cdl) and not os.path.exists(out_spice)
        record(f"bad input: library_netlist.py refuses a cell netlist ({case})", ok, last(out, "NETLIST") or out[-300:])


def check_block_lvs_reads(env, run_dir, block):
    """Block LVS reads the library netlist: it names it, fails (exit 2) naming a cell whose subckt it lacks, and
    fails netgen's comparison (exit 1) when a device of that cell is rewired in it."""
    run = fresh(os.path.join(TEST, f"lvs_netlist_{block}"))
    env = dict(env, SIGNOFF_OUT=run)
    rc, out = sh(["flow/signoff/lvs_block.sh", run_dir], env=env)
    used = last(out, "^LVS_CDL").split(" ", 1)[-1]
    record(f"block {block}: lvs_block.sh reads the library netlist {CDL}", rc == 0 and os.path.samefile(used, CDL)
           if used and os.path.exists(used) else False, f"{last(out, '^LVS_CDL')}; {last(out, 'LVS Final')}")
    text = open(CDL).read()
    lacking = os.path.join(run, "no_cell.cdl")
    open(lacking, "w").write(without_subckt(text, PLANT_CELL))
    rc, out = sh(["flow/signoff/lvs_block.sh", run_dir], env=dict(env, MINIRAIL_CDL=lacking))
    record(f"fault caught: block LVS on a library netlist without {PLANT_CELL} (lvs_block.sh)",
           rc == 2 and f"minirail__{PLANT_CELL}" in last(out, "LVS ERROR"), last(out, "LVS ERROR") or out[-300:])
    wrong = os.path.join(run, "rewired.cdl")
    open(wrong, "w").write(rewired(text, PLANT_CELL))
    rc, out = sh(["flow/signoff/lvs_block.sh", run_dir], env=dict(env, MINIRAIL_CDL=wrong))
    record(f"fault caught: block LVS on a library netlist with a {PLANT_CELL} device rewired (lvs_block.sh)",
           rc == 1, f"{last(out, 'LVS Final')}; {last(out, 'LVS_RESULT')}")
