"""The generator's front door: what it refuses, what it says, where it stops, what it rebuilds.

check_bad_inputs()       every case of tests/cases/bad/<case>/ (case.txt: what, cell, args, the expected error,
                         the netlist check that catches it): exit 1, the error naming file and line, no output
                         folder at all; a case with a check, run again with that check dropped (--drop-check),
                         must get through every netlist check: that check alone catches it
check_just_inside()      a gate on a rail that the cell's spec.md names with a reason is generated
check_whole_run_first()  a good cell before a bad one: nothing is solved (no progress line) and nothing written
check_output_folders()   --lib naming a file and --out under a file are refused before solving, nothing written
check_command_line()     --help on stdout with exit 0; --tech defaults to the repository's tech/ from any folder;
                         an unknown --drop-check id is refused
check_count_limits()     each count limit just above and just below what a cell uses: passes, then stops or
                         comes out NOT_OPTIMAL naming that limit; the 40-transistor chain stops at a limit
check_make()             `make library` with no kit stops at once with the nokit message; after a build,
                         `make -n` runs nothing, a CDL changed regenerates that cell only, the rule table all
Run folders: build/test/generator_input/.
"""
import os
import re
import shutil
import tempfile
import time

from harness import sh, record, fresh, last, TEST, BIN, ROOT, cells

RUN = os.path.join(TEST, "generator_input")
BAD = os.path.join(ROOT, "tests", "cases", "bad")


def read_case(folder):
    """case.txt's fields; cell is a folder of the case, or cells/<cell> of the library."""
    fields = dict(l.split(": ", 1) for l in open(os.path.join(folder, "case.txt")).read().splitlines() if ": " in l)
    cell = fields["cell"]
    fields["dir"] = os.path.join(ROOT, cell) if cell.startswith("cells/") else os.path.join(folder, cell)
    fields["args"] = fields.get("args", "").split()
    return fields


def generate(args, out, lib=None, env=None):
    """Runs the generator; (exit code, output, whether any output folder exists)."""
    for d in (out, lib):
        if d:
            shutil.rmtree(d, ignore_errors=True)
    rc, text = sh([BIN] + args + ["--out", out] + (["--lib", lib] if lib else []), env=env)
    return rc, text, any(d and os.path.exists(d) for d in (out, lib))


def first_error(text):
    return last(text, r"error|stopped|wrote")[:300]


def check_bad_inputs():
    cases = sorted(d for d in os.listdir(BAD) if os.path.isfile(os.path.join(BAD, d, "case.txt")))
    record("bad input: at least 20 cases in tests/cases/bad/", len(cases) >= 20, f"{len(cases)} cases")
    # every netlist check of src/check.rs has a case that it alone catches
    ids = re.findall(r'^\s*\("([a-z-]+)", "', open(os.path.join(ROOT, "src", "check.rs")).read(), re.M)
    covered = {read_case(os.path.join(BAD, d)).get("check") for d in cases}
    missing = [i for i in ids if i not in covered]
    record("bad input: every netlist check of src/check.rs has a case in tests/cases/bad/", bool(ids) and not missing,
           f"{len(ids)} checks" + (f"; no case for {', '.join(missing)}" if missing else ""))
    for name in cases:
        c = read_case(os.path.join(BAD, name))
        out = os.path.join(RUN, "bad", name)
        rc, text, left = generate(c["args"] + [c["dir"]], out, out + "_lib")
        ok = rc == 1 and re.search(c["expect"], text) is not None and not left
        record(f"bad input: {c['what']} (tests/cases/bad/{name})", ok,
               f"exit {rc}; " + first_error(text) + ("; output left behind" if left else ""))
        if "check" in c:
            rc, text, _ = generate(["--drop-check", c["check"]] + c["args"] + [c["dir"]], out + "_dropped")
            through = re.search(c["expect"], text) is None and "[check " not in text
            record(f"fault caught: netlist check {c['check']} dropped, {c['what']} gets through every other check",
                   through, f"exit {rc}; " + first_error(text))


def check_just_inside():
    case = os.path.join(ROOT, "tests", "cases", "gate_on_rail_named", "nand2_1")
    out = os.path.join(RUN, "gate_on_rail_named")
    rc, text, _ = generate([case], out)
    record("just inside: a gate on a rail that spec.md names with a reason is generated", rc == 0, first_error(text))


def check_whole_run_first():
    out = os.path.join(RUN, "whole_run")
    bad = read_case(os.path.join(BAD, "floating_gate"))["dir"]
    rc, text, left = generate(["cells/inv_1", bad], out)
    solved = [l for l in text.splitlines() if "solving" in l]
    record("a run is checked whole before the first cell is solved: a good cell, then a bad one, solves nothing",
           rc == 1 and not solved and not left and "floating-gate" in text, f"exit {rc}; {len(solved)} cells started")


def check_output_folders():
    run = fresh(os.path.join(RUN, "folders"))
    a_file = os.path.join(run, "a_file")
    open(a_file, "w").write("not a folder\n")
    for what, args, pattern in (
            ("--lib naming a file", ["--out", os.path.join(run, "out1"), "--lib", a_file], r"--lib: cannot write here: it is a file"),
            ("--out under a file", ["--out", os.path.join(a_file, "cells")], r"--out: cannot write here: .*a_file is a file")):
        t0 = time.time()
        rc, text = sh([BIN] + args + ["cells/inv_1"])
        took = time.time() - t0
        untouched = open(a_file).read() == "not a folder\n" and sorted(os.listdir(run)) == ["a_file"]
        record(f"output folders: {what} is refused before solving, nothing written", rc == 1 and re.search(pattern, text)
               is not None and untouched and "solving" not in text, f"exit {rc} after {took:.1f} s; " + first_error(text))


def check_command_line():
    rc, text = sh(f"{BIN} --help 2>/dev/null")
    record("--help prints the usage on stdout and exits 0", rc == 0 and "usage: minirail" in text and "--max-conflicts" in text,
           f"exit {rc}")
    elsewhere = tempfile.mkdtemp(prefix="minirail-cwd-")
    try:
        rc, text = sh([BIN, "--out", os.path.join(elsewhere, "out"), os.path.join(ROOT, "cells", "inv_1")], cwd=elsewhere)
        made = os.path.isfile(os.path.join(elsewhere, "out", "inv_1", "minirail__inv_1.gds"))
        record("--tech defaults to the repository's tech/ when run from another folder", rc == 0 and made, first_error(text))
    finally:
        shutil.rmtree(elsewhere, ignore_errors=True)
    rc, text = sh([BIN, "--drop-check", "nokit-check", "--out", os.path.join(RUN, "x"), "cells/inv_1"])
    record("an unknown --drop-check id is refused, naming the ids", rc == 2 and "no such check" in text, last(text, "drop-check"))


def report_figure(out, cell, pattern):
    text = open(os.path.join(out, cell, "report.txt")).read()
    return float(re.search(pattern, text).group(1))


def check_count_limits():
    run = fresh(os.path.join(RUN, "limits"))
    # what the library's own cells use, from their fresh reports
    base = os.path.join(run, "base")
    rc, _, _ = generate(["cells/inv_1", "cells/buf_4"], base)
    if rc != 0:
        record("count limits: the base run of inv_1 and buf_4", False, "generation failed")
        return
    steps = int(report_figure(base, "inv_1", r"greedy model violations \d+ \(steps (\d+) of"))
    model = report_figure(base, "buf_4", r"deterministic time ([\d.]+) of [\d.]+ per model")
    whole = report_figure(base, "buf_4", r"per model, ([\d.]+) of [\d.]+ per cell")
    # (what, cell, option, what the cell uses, the limit just inside, the limit just past)
    gates = [
        ("the greedy placer's steps", "inv_1", "--max-greedy-steps", steps, steps, steps - 1),
        ("one model's deterministic time", "buf_4", "--max-model-time", round(model, 4), round(model * 1.05, 4), round(model * 0.9, 4)),
        ("one cell's deterministic time", "buf_4", "--max-cell-time", round(whole, 4), round(whole * 1.05, 4), round(whole * 0.9, 4)),
    ]
    for what, cell, option, uses, inside, past in gates:
        for limit, want_pass in ((inside, True), (past, False)):
            rc, text, _ = generate([option, str(limit), f"cells/{cell}"], os.path.join(run, f"{cell}{option}{limit}"))
            end = last(text, rf"{cell} \(1 of 1\): (OPTIMAL|NOT_OPTIMAL|stopped)|error")
            passed = rc == 0 and re.search(r": OPTIMAL,", end) is not None
            named = option in text and (rc != 0 or "NOT_OPTIMAL" in end)
            record(f"gate: {what} limited to {limit} ({cell} uses {uses}) "
                   f"{'passes' if want_pass else 'stops the cell or leaves it NOT_OPTIMAL, naming ' + option}",
                   passed if want_pass else named, first_error(text))
    # the try limit: lsbuf_lh_1's first topology has no geometry, the second has
    for tries, want_pass in ((2, True), (1, False)):
        rc, text, _ = generate(["--max-tries", str(tries), "cells/lsbuf_lh_1"], os.path.join(run, f"tries{tries}"))
        end = last(text, r"lsbuf_lh_1 \(1 of 1\)")
        ok = (rc == 0 and ": OPTIMAL," in end) if want_pass else ("NOT_OPTIMAL" in end and "--max-tries" in end)
        record(f"gate: {tries} topology tries for lsbuf_lh_1 (it needs 2) {'pass' if want_pass else 'leave it NOT_OPTIMAL, naming --max-tries'}",
               ok, end[:300])
    # the 40-transistor chain with the default limits: it stops, naming the limit, in bounded time
    t0 = time.time()
    rc, text, left = generate([os.path.join(ROOT, "tests", "cases", "limits", "chain_40")], os.path.join(run, "chain_40"))
    took = time.time() - t0
    record("a 40-transistor chain stops at a count limit with the default limits, naming it, nothing written",
           rc == 1 and re.search(r"stopped at .*--max-", text) is not None and not left,
           f"exit {rc} after {took:.0f} s; " + first_error(text))


def check_make():
    empty_build = os.path.join(RUN, "nokit_build")
    shutil.rmtree(empty_build, ignore_errors=True)
    t0 = time.time()
    rc, text = sh(["make", "library", "PDK=nokit", f"BUILD={empty_build}"])
    took = time.time() - t0
    record("make library with no kit stops at once with the nokit message, building nothing",
           rc != 0 and "nokit: no process kit at $PDK_ROOT/$PDK" in text and took < 10 and not os.path.exists(empty_build),
           f"exit {rc} after {took:.1f} s; " + last(text, "nokit"))
    gen = re.compile(r"minirail (?:--\S+ \S+ )*--out \S+ cells/(\w+)")
    rc, text = sh(["make", "-n", "library"])
    runs = [l for l in text.splitlines() if re.search(r"minirail |pex\.sh|run_char\.sh", l)]
    record("after a build, make library has nothing to do", rc == 0 and not runs, "; ".join(runs)[:300])
    rc, text = sh(["make", "-n", "-W", "cells/nand2_1/nand2_1.cdl", "library"])
    redone = sorted(set(gen.findall(text)))
    record("a changed CDL regenerates that cell only (then its extraction, the merge and the Liberty)",
           rc == 0 and redone == ["nand2_1"] and "pex.sh build/cells/nand2_1/" in text and "--merge" in text, f"regenerated {redone}")
    rc, text = sh(["make", "-n", "-W", "tech/sky130/rules.csv", "library"])
    redone = sorted(set(gen.findall(text)))
    everyone = sorted(c for c, _ in cells())
    record("a changed rule table regenerates every cell", rc == 0 and redone == everyone, f"{len(redone)} of {len(everyone)} cells")
