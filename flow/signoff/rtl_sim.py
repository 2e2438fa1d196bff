#!/usr/bin/env python3
"""The routed netlist against the RTL in Icarus, on a fixed-seed set of random input vectors.

For a combinational block: writes a self-checking testbench that instantiates the RTL (its top
module renamed <top>_rtl) and the routed netlist side by side on the same inputs, applies each
vector, waits --wait-ps (the SDC clock period: STA puts every path inside it) and compares every
output bit with !== (so an X or Z from the netlist is a mismatch too). It also measures, per
vector, when the netlist's outputs last changed, and fails if that settling time is not below
the wait, so no comparison is made on a moving output.

The cells are simulated with the library's Verilog models (char/minirail.v, specify delays on,
USE_POWER_PINS undefined). Instances of --drop cells (tap and fill: no function, ORFS's
REMOVE_CELLS_FOR_LEC) are removed from the netlist first.

Usage: rtl_sim.py --netlist 6_final.v --rtl alu8.v [--rtl ...] --top alu8 --models minirail.v
                  [--models ...] [--define NAME ...] --wait-ps 4500 --work DIR
                  [--vectors 2000] [--seed 1] [--drop CELL ...] [--vcd FILE]
(--vcd: the netlist instance's signals dumped there, for OpenSTA's read_vcd -scope tb/net.)
Prints "RTL_SIM vectors N mismatches M settle_ps S wait_ps W" and the first mismatches.
Exit 0 if M == 0 and S < W, 1 otherwise, 2 on bad input or a tool error.
"""
import argparse
import os
import random
import re
import subprocess
import sys

PORT = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_]\w*)\s*;", re.M)


def die(msg):
    print(f"RTL_SIM ERROR: {msg}")
    sys.exit(2)


def module_text(text, top, fail=die):
    m = re.search(rf"^\s*module\s+{re.escape(top)}\b.*?^\s*endmodule\b", text, re.M | re.S)
    if not m:
        fail(f"no module {top} in the netlist")
    return m.group(0)


def ports(netlist_text, top, fail=die):
    """[(direction, name, msb, lsb or None)] of the top module, in declaration order; fail(message) on a
    netlist this bench cannot drive (xsim_block.py passes its own, naming the file)."""
    out = []
    for d, msb, lsb, name in PORT.findall(module_text(netlist_text, top, fail)):
        out.append((d, name, int(msb) if msb else None, int(lsb) if lsb else None))
    if not out:
        fail(f"module {top} declares no ports")
    if any(d == "inout" for d, *_ in out):
        fail("inout ports: not a combinational block this bench handles")
    return out


def width(p):
    _, _, msb, lsb = p
    return 1 if msb is None else abs(msb - lsb) + 1


def drop_cells(text, cells):
    """The netlist without instances of the given cells; returns (text, count)."""
    n = 0
    for c in cells:
        text, k = re.subn(rf"^\s*{re.escape(c)}\s+[^\s(]+\s*\([^;]*\);\s*\n", "", text, flags=re.M)
        n += k
    return text, n


def decl(p, suffix=""):
    _, name, msb, lsb = p
    rng = "" if msb is None else f"[{msb}:{lsb}] "
    return f"{rng}{name}{suffix}"


def bench(top, plist, nvec, wait_ps, vec_file, vcd=None):
    ins = [p for p in plist if p[0] == "input"]
    outs = [p for p in plist if p[0] == "output"]
    win = sum(width(p) for p in ins)
    wout = sum(width(p) for p in outs)
    lines = ["`timescale 1ps / 1ps", "module tb;",
             f"  reg [{win - 1}:0] vec [0:{nvec - 1}];",
             f"  reg [{win - 1}:0] in;"]
    pos = 0
    for p in ins:   # the vector's bits, first input port in the lowest bits
        w = width(p)
        lines.append(f"  wire {decl(p)} = in[{pos + w - 1}:{pos}];")
        pos += w
    for p in outs:
        lines.append(f"  wire {decl(p, '_rtl')};")
        lines.append(f"  wire {decl(p, '_net')};")
    conn = lambda sfx: ", ".join(f".{p[1]}({p[1]}{sfx if p[0] == 'output' else ''})" for p in plist)
    lines.append(f"  {top}_rtl rtl ({conn('_rtl')});")
    lines.append(f"  {top} net ({conn('_net')});")
    lines.append(f"  wire [{wout - 1}:0] out_rtl = {{{', '.join(p[1] + '_rtl' for p in outs)}}};")
    lines.append(f"  wire [{wout - 1}:0] out_net = {{{', '.join(p[1] + '_net' for p in outs)}}};")
    lines += [
        "  time t_apply = 0, settle = 0;",
        "  always @(out_net) if ($time - t_apply > settle) settle = $time - t_apply;",
        "  integer i, mism;",
        "  initial begin",
    ] + ([f"    $dumpfile(\"{vcd}\");", "    $dumpvars(0, net);"] if vcd else []) + [
        f"    $readmemh(\"{vec_file}\", vec);",
        "    mism = 0;",
        f"    for (i = 0; i < {nvec}; i = i + 1) begin",
        "      in = vec[i]; t_apply = $time;",
        f"      #{wait_ps};",
        "      if (out_net !== out_rtl) begin",
        "        mism = mism + 1;",
        "        if (mism <= 10) $display(\"MISMATCH vector %0d in %h rtl %b net %b\", i, in, out_rtl, out_net);",
        "      end",
        "    end",
        f"    $display(\"RTL_SIM vectors %0d mismatches %0d settle_ps %0d wait_ps %0d\", {nvec}, mism, settle, {wait_ps});",
        "    $finish;",
        "  end",
        "endmodule",
        f"// outputs, most significant first: {' '.join(decl(p) for p in outs)}",
        f"// inputs, least significant first: {' '.join(decl(p) for p in ins)}",
    ]
    return "\n".join(lines) + "\n", win


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--rtl", action="append", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--models", action="append", required=True)
    ap.add_argument("--define", action="append", default=[])
    ap.add_argument("--drop", action="append", default=[])
    ap.add_argument("--wait-ps", type=int, required=True)
    ap.add_argument("--vectors", type=int, default=2000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--work", required=True)
    ap.add_argument("--vcd", help="dump the netlist's signals into this VCD file")
    a = ap.parse_args()
    for f in [a.netlist] + a.rtl + a.models:
        if not os.path.isfile(f):
            die(f"missing file {f}")
    if a.vectors < 1 or a.wait_ps < 1:
        die("--vectors and --wait-ps must be positive")
    os.makedirs(a.work, exist_ok=True)
    net_text, dropped = drop_cells(open(a.netlist, errors="replace").read(), a.drop)
    plist = ports(net_text, a.top)
    net_v = os.path.join(a.work, f"{a.top}_net.v")
    open(net_v, "w").write(net_text)
    rtl_v = os.path.join(a.work, f"{a.top}_rtl.v")
    found = False
    with open(rtl_v, "w") as f:
        for r in a.rtl:
            text, n = re.subn(rf"\bmodule\s+{re.escape(a.top)}\b", f"module {a.top}_rtl", open(r, errors="replace").read())
            if n:
                found = True
            f.write(text + "\n")
    if not found:
        die(f"no module {a.top} in the RTL files {' '.join(a.rtl)}")
    tb_text, win = bench(a.top, plist, a.vectors, a.wait_ps, "vectors.hex",
                       os.path.abspath(a.vcd) if a.vcd else None)
    open(os.path.join(a.work, "tb.v"), "w").write(tb_text)
    rng = random.Random(a.seed)
    digits = (win + 3) // 4
    with open(os.path.join(a.work, "vectors.hex"), "w") as f:
        for _ in range(a.vectors):
            f.write(f"{rng.getrandbits(win):0{digits}x}\n")
    print(f"RTL_SIM netlist {a.netlist}: {len(plist)} ports, {win} input bits, {dropped} tap/fill instances dropped; "
          f"seed {a.seed}")
    # the bench first: its `timescale (1ps) holds for the netlist and RTL files that declare none
    cmd = ["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "-s", "tb"] + [f"-D{d}" for d in a.define] + \
          ["tb.v"] + [os.path.abspath(m) for m in a.models] + [os.path.abspath(net_v), os.path.abspath(rtl_v)]
    p = subprocess.run(cmd, cwd=a.work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    open(os.path.join(a.work, "iverilog.log"), "w").write(" ".join(cmd) + "\n" + p.stdout)
    if p.returncode != 0:
        print(p.stdout[-2000:])
        die(f"iverilog failed (see {a.work}/iverilog.log); do the RTL (defines {a.define}) and the netlist have "
            "the same ports?")
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=a.work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    open(os.path.join(a.work, "vvp.log"), "w").write(p.stdout)
    m = re.search(r"^RTL_SIM vectors (\d+) mismatches (\d+) settle_ps (\d+) wait_ps (\d+)", p.stdout, re.M)
    if p.returncode != 0 or not m:
        print(p.stdout[-2000:])
        die(f"vvp gave no result (see {a.work}/vvp.log)")
    for line in p.stdout.splitlines():
        if line.startswith("MISMATCH"):
            print(line)
    print(m.group(0))
    n, mism, settle, wait = map(int, m.groups())
    if n != a.vectors:
        die(f"{n} vectors simulated, {a.vectors} asked")
    if settle >= wait:
        print(f"RTL_SIM FAIL: the netlist's outputs settle {settle} ps after a vector, not before the {wait} ps wait")
        return 1
    print(f"RTL_SIM_RESULT {'PASS' if mism == 0 else 'FAIL'}")
    return 0 if mism == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
