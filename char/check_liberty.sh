#!/bin/sh
# Check char/minirail_tt_025C_1v80.lib and char/minirail.v with the flow tools.
#   char/check_liberty.sh [LIB] [VERILOG]
# Fails (exit 1) on any tool error and on any Warning/Error line in the
# OpenSTA or Yosys logs; scratch files go to a mktemp folder.
set -u
here=$(cd "$(dirname "$0")" && pwd)
lib=$(cd "$(dirname "${1:-$here/minirail_tt_025C_1v80.lib}")" && pwd)/$(basename "${1:-minirail_tt_025C_1v80.lib}")
v=$(cd "$(dirname "${2:-$here/minirail.v}")" && pwd)/$(basename "${2:-minirail.v}")
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
fail=0
step() {  # name log rc
    if [ "$3" -ne 0 ] || grep -Eiq '(^|[^a-z_])(warning|error)' "$2"; then
        echo "FAIL $1"; grep -Ei 'warning|error' "$2" | head -20; fail=1
    else
        echo "ok   $1"
    fi
}

# OpenSTA: read the library, then time a 3-inverter chain through its tables
cat > "$tmp/chain.v" <<EOT
module chain (a, y);
  input a; output y; wire n1, n2;
  minirail__inv_1 u1 (.A(a), .Y(n1));
  minirail__inv_1 u2 (.A(n1), .Y(n2));
  minirail__inv_1 u3 (.A(n2), .Y(y));
endmodule
EOT
cat > "$tmp/sta.tcl" <<EOT
read_liberty $lib
read_verilog $tmp/chain.v
link_design chain
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.04 [get_ports a]
set_load 0.005 [get_ports y]
report_checks -path_delay max -fields {slew cap} -digits 4
report_power
exit
EOT
sta -no_init -exit "$tmp/sta.tcl" > "$tmp/sta.log" 2>&1; step "sta read_liberty + 3-inverter chain" "$tmp/sta.log" $?
grep -E 'data arrival time|^Total' "$tmp/sta.log" | sed -n '1p;$p' | sed 's/^/     /'

# OpenSTA: a chain through every logic cell of the library (first input in the chain, the other
# inputs from ports), so every cell's arcs and max_capacitance are read and used
python3 - "$lib" "$here" > "$tmp/cells.v" <<'EOT' || { echo "FAIL cell chain netlist"; fail=1; }
import sys
sys.path.insert(0, sys.argv[2]); sys.dont_write_bytecode = True
import libparse as L
lib = L.parse(open(sys.argv[1]).read())
ports, body, prev, n = ["a"], [], "a", 0
for c in lib.find("cell"):
    pins = c.find("pin")
    ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
    outs = [p.args[0] for p in pins if p.attrs.get("direction") == "output" and p.find("timing")]
    if not ins or not outs:
        continue
    conn = [f".{ins[0]}({prev})"]
    for q in ins[1:]:
        ports.append(f"s{n}_{q.lower()}")
        conn.append(f".{q}(s{n}_{q.lower()})")
    conn.append(f".{outs[0]}(n{n})")
    body.append(f"  {c.args[0]} u{n} ({', '.join(conn)});")
    prev, n = f"n{n}", n + 1
print(f"module cells ({', '.join(ports)}, y);")
print(f"  input {', '.join(ports)}; output y;")
print("  wire " + ", ".join(f"n{k}" for k in range(n)) + ";")
print("\n".join(body))
print(f"  assign y = {prev};")
print("endmodule")
EOT
cat > "$tmp/sta2.tcl" <<EOT
read_liberty $lib
read_verilog $tmp/cells.v
link_design cells
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.04 [all_inputs]
set_load 0.005 [get_ports y]
report_checks -path_delay max -fields {slew cap} -digits 4
report_check_types -max_capacitance -max_slew
report_power
exit
EOT
sta -no_init -exit "$tmp/sta2.tcl" > "$tmp/sta2.log" 2>&1; step "sta chain through every logic cell ($(grep -c ' u[0-9]* (' "$tmp/cells.v") cells)" "$tmp/sta2.log" $?
grep -E 'data arrival time|^Total' "$tmp/sta2.log" | sed -n '1p;$p' | sed 's/^/     /'

yosys -p "read_liberty -lib $lib" > "$tmp/y1.log" 2>&1; step "yosys read_liberty -lib" "$tmp/y1.log" $?
yosys -p "read_liberty $lib" > "$tmp/y2.log" 2>&1; step "yosys read_liberty (cell models)" "$tmp/y2.log" $?
for opt in "" "-specify" "-DUSE_POWER_PINS"; do
    yosys -p "read_verilog $opt $v; hierarchy -check" > "$tmp/yv.log" 2>&1
    step "yosys read_verilog $opt minirail.v" "$tmp/yv.log" $?
done
if command -v iverilog > /dev/null; then
    iverilog -o "$tmp/a.out" "$v" > "$tmp/iv.log" 2>&1; step "iverilog minirail.v" "$tmp/iv.log" $?
fi
[ -n "${KEEP:-}" ] && cp "$tmp/sta.log" "$KEEP" && cp "$tmp/sta2.log" "$KEEP.cells"
exit $fail
