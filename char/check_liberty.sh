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

yosys -p "read_liberty -lib $lib" > "$tmp/y1.log" 2>&1; step "yosys read_liberty -lib" "$tmp/y1.log" $?
yosys -p "read_liberty $lib" > "$tmp/y2.log" 2>&1; step "yosys read_liberty (cell models)" "$tmp/y2.log" $?
for opt in "" "-specify" "-DUSE_POWER_PINS"; do
    yosys -p "read_verilog $opt $v; hierarchy -check" > "$tmp/yv.log" 2>&1
    step "yosys read_verilog $opt minirail.v" "$tmp/yv.log" $?
done
if command -v iverilog > /dev/null; then
    iverilog -o "$tmp/a.out" "$v" > "$tmp/iv.log" 2>&1; step "iverilog minirail.v" "$tmp/iv.log" $?
fi
[ -n "${KEEP:-}" ] && cp "$tmp/sta.log" "$KEEP"
exit $fail
