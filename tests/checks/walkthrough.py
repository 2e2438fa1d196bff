"""README's walkthrough from a user's own RTL to a signed-off block, followed as written, and its planted cases.

The commands between README.md's `<!-- walkthrough: begin` and `<!-- walkthrough: end -->` markers run with
bash (set -e: the first failing command stops them), their first four lines (MINIRAIL, MYBLOCK, TOP, RTL: the
user's own values) given this repository, a fresh folder in the system's temp folder (outside the
repository), add4 and tests/cases/walkthrough/add4.v. The walkthrough holds when every command exits 0,
the sign-off prints SIGNOFF PASS and the routed GDS is there.
Planted: the signed-off block folder copied (its build too) without one file the walkthrough says it needs
(config.mk, constraint.sdc, spec.md, the RTL); steps 2 and 3 run on each copy must fail, naming the file.
"""
import os
import re
import shutil
import tempfile
import time

from harness import sh, record, last, ROOT, BUILD, ENV, LIB

README = os.path.join(ROOT, "README.md")
CASE_TOP = "add4"
CASE_RTL = os.path.join(ROOT, "tests", "cases", "walkthrough", "add4.v")
YOURS = ("MINIRAIL", "MYBLOCK", "TOP", "RTL")   # the lines the user writes their own values into


def walkthrough_lines(path=README):
    """The shell lines between the README's walkthrough markers (the fence left out); [] if there are none."""
    text = open(path).read()
    m = re.search(r"<!-- walkthrough: begin[^\n]*-->\s*```sh\n(.*?)```\s*<!-- walkthrough: end -->", text, re.S)
    return m.group(1).splitlines() if m else []


def steps(lines):
    """{'': the user's values, '1': ..., '2': ..., '3': ...}: the lines of each '# <n>.' step."""
    out, key = {"": []}, ""
    for line in lines:
        m = re.match(r"#\s*(\d+)\.", line)
        if m:
            key = m.group(1)
            out[key] = []
        out[key].append(line)
    return out


def script(parts, values):
    """A bash script of the walkthrough's steps with the user's lines given values (a line per YOURS name)."""
    mine = [f"{k}={shell_quote(values[k])}" for k in YOURS]
    body = [l for l in parts if not re.match(rf"({'|'.join(YOURS)})=", l)]
    return "set -e\n" + "\n".join(mine + body) + "\n"


def shell_quote(s):
    return "'" + s.replace("'", "'\\''") + "'"


def walk_env():
    """The environment as a user's: no BLOCK or view overrides, unless the tests build elsewhere than build/."""
    env = {k: v for k, v in ENV.items() if k not in ("BLOCK", "SIGNOFF_OUT", "MINIRAIL_LEF", "MINIRAIL_LIB",
                                                       "MINIRAIL_GDS", "MINIRAIL_CDL")}
    lib = os.path.join(BUILD, "lib")
    if os.path.realpath(BUILD) != os.path.realpath(os.path.join(ROOT, "build")):
        env.update(MINIRAIL_LEF=os.path.join(lib, "minirail.lef"), MINIRAIL_GDS=os.path.join(lib, "minirail.gds"),
                   MINIRAIL_LIB=os.path.join(lib, LIB), MINIRAIL_CDL=os.path.join(lib, "minirail.cdl"))
    return env


def check_walkthrough():
    lines = walkthrough_lines()
    parts = steps(lines)
    have = [k for k in YOURS if any(l.startswith(f"{k}=") for l in parts.get("", []))]
    if not lines or sorted(parts) != ["", "1", "2", "3"] or have != list(YOURS):
        record("walkthrough: README.md holds it between its markers (the user's four lines, steps 1 to 3)", False,
               f"{len(lines)} lines, steps {sorted(parts)}, user's lines {have}")
        return
    tmp = tempfile.mkdtemp(prefix="minirail_walkthrough_")
    block = os.path.join(tmp, "blocks", CASE_TOP)
    values = {"MINIRAIL": ROOT, "MYBLOCK": block, "TOP": CASE_TOP, "RTL": CASE_RTL}
    outside = not os.path.realpath(block).startswith(os.path.realpath(ROOT) + os.sep)
    t0 = time.time()
    rc, out = sh(["bash", "-c", script(lines, values)], cwd=tmp, env=walk_env())
    gds = os.path.join(block, "build", "results", "minirail", CASE_TOP, "base", "6_final.gds")
    ok = rc == 0 and "SIGNOFF PASS" in out and os.path.isfile(gds) and outside
    record(f"walkthrough: README's commands take {os.path.relpath(CASE_RTL, ROOT)} in {block} to a signed-off block",
           ok, f"{time.time() - t0:.0f} s; {last(out, 'SIGNOFF')}; {last(out, '^NEW_BLOCK')}"
           + ("" if outside else "; the block folder is inside the repository"))
    if not ok:
        print(out[-3000:])
        return
    planted(tmp, block, parts, values)
    bad_new_block(tmp, block)
    shutil.rmtree(tmp, ignore_errors=True)


def planted(tmp, block, parts, values):
    """Steps 2 and 3 on a copy of the signed-off folder without one file the walkthrough needs must fail, naming it."""
    later = parts["2"] + parts["3"]
    for missing in ("config.mk", "constraint.sdc", "spec.md", os.path.basename(values["RTL"])):
        copy = os.path.join(tmp, "planted", missing.replace(".", "_"))
        shutil.copytree(block, copy, symlinks=True)   # mtimes kept: the flow finds its results up to date
        os.remove(os.path.join(copy, missing))
        t0 = time.time()
        rc, out = sh(["bash", "-c", script(later, dict(values, MYBLOCK=copy))], cwd=tmp, env=walk_env())
        said = last(out, re.escape(copy) + r"\S*.*" + re.escape(missing))   # the copy's own file named
        record(f"fault caught: the walkthrough on a block folder without {missing} fails, naming it",
               rc != 0 and "SIGNOFF PASS" not in out and bool(said), f"exit {rc} after {time.time() - t0:.0f} s; {said}")


def bad_new_block(tmp, block):
    """flow/new_block.sh on input it must refuse: exit 2 with a message naming what is wrong, no file written."""
    cases = [
        ("a registered top (the library has no flip-flop)", ["dff1", os.path.join(os.path.dirname(CASE_RTL), "dff1.v")],
         "registers or latches"),
        ("a top the RTL does not hold", ["nosuch", CASE_RTL], "nosuch"),
        ("an RTL file that is not there", [CASE_TOP, os.path.join(tmp, "none.v")], "none.v"),
        ("a core too small for the power grid", [CASE_TOP, CASE_RTL, "--core", "40x10"], "--core 40x10"),
        ("a period no longer than the IO delays", [CASE_TOP, CASE_RTL, "--period", "0.4"], "--period 0.4"),
    ]
    for i, (what, args, want) in enumerate(cases):
        folder = os.path.join(tmp, "bad", str(i))
        rc, out = sh([os.path.join(ROOT, "flow", "new_block.sh"), folder] + args, env=walk_env())
        written = [f for f in ("config.mk", "constraint.sdc", "spec.md") if os.path.exists(os.path.join(folder, f))]
        record(f"bad input: new_block.sh refuses {what}", rc == 2 and want in out and not written,
               last(out, "NEW_BLOCK ERROR") + (f"; wrote {' '.join(written)}" if written else ""))
    rc, out = sh([os.path.join(ROOT, "flow", "new_block.sh"), block, CASE_TOP, CASE_RTL], env=walk_env())
    record("bad input: new_block.sh keeps a block folder's spec.md it would overwrite (no --force)",
           rc == 2 and "exists" in out, last(out, "NEW_BLOCK ERROR"))
