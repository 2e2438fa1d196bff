"""What every check of tests/run_tests.py shares: paths, the command runner, the result list.

A check is a function that runs something and calls record(name, ok, detail) once per verdict.
Each check writes only under its own run folder in build/test/ (one folder per worker).
"""
import os
import re
import shutil
import subprocess
import sys
import threading

sys.dont_write_bytecode = True  # no __pycache__ in the repo
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, os.environ.get("BUILD", "build"))
TEST = os.path.join(BUILD, "test")
BIN = os.path.join(ROOT, "target", "release", "minirail")
PY = os.environ.get("PYTHON_EXE", "python3")
VENV_PY = os.path.join(BUILD, "venv", "bin", "python")
LIB = "minirail_tt_025C_1v80.lib"
ENV = dict(os.environ, MINIRAIL_PYTHON=VENV_PY)

results = []
_lock = threading.Lock()


class Stop(Exception):
    """Raised by record() when a check of a must-pass-first group fails (tests/run_tests.py)."""


def sh(cmd, cwd=ROOT, env=None, timeout=3600):
    """Runs a command; returns (exit code, stdout+stderr)."""
    p = subprocess.run(cmd, cwd=cwd, env=env or ENV, shell=isinstance(cmd, str), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=timeout)
    return p.returncode, p.stdout


def record(name, ok, detail=""):
    with _lock:
        results.append((name, ok))
        print(f"{'PASS' if ok else 'FAIL'} {name}" + (f": {detail}" if detail else ""), flush=True)


def last(text, pattern):
    """The last line of text matching pattern, or ''."""
    hits = [l for l in text.splitlines() if re.search(pattern, l)]
    return hits[-1].strip() if hits else ""


def cells():
    """(name, logic) of every cell folder with a CDL; logic = it has devices."""
    out = []
    for d in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        cdl = os.path.join(ROOT, "cells", d, f"{d}.cdl")
        if os.path.isfile(cdl):
            logic = any(re.match(r"^[xXmM]", l) for l in open(cdl))
            out.append((d, logic))
    return out


def gds_of(run, cell):
    return os.path.join(run, cell, f"minirail__{cell}.gds")


def pex_of(cell):
    """The Magic-extracted (C) netlist the Liberty was made from (make pex)."""
    return os.path.join(BUILD, "pex", cell, f"minirail__{cell}.pex.spice")


def built_lib():
    return os.path.join(BUILD, "lib", LIB)


def fresh(path):
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    return path
