#!/bin/sh
# Check char/minirail_tt_025C_1v80.lib and char/minirail.v with the flow tools.
#   char/check_liberty.sh [LIB] [VERILOG]
# Tie cells: OpenSTA, Yosys hilomap (ORFS style) and OpenROAD insert_tiecells / repair_tie_fanout.
# Isolation cells: their attributes against char/cells.json (with planted faults), OpenSTA through the
# clamps, Yosys/ABC kept off them by the platform's DONT_USE_CELLS, OpenROAD inserting them from a UPF.
# Level shifters: their attributes against char/cells.json (with planted faults), OpenSTA timing one and adding
# its internal power over both supplies, DONT_USE_CELLS keeping ABC's buffering off it, OpenROAD reading it.
# The OpenROAD steps read $LEF, else minirail.lef next to VERILOG, else lef/minirail.lef (PRELAYOUT=1:
# placeholder macros for the Liberty cells it lacks).
# Fails (exit 1) on any tool error and on any Warning/Error line in the
# OpenSTA, Yosys or OpenROAD logs; scratch files go to a mktemp folder.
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

sta_tcl() {  # verilog top inputs report...: an OpenSTA script reading the library and the netlist, a 10 ns
    # virtual clock from the inputs to port y, 40 ps input edges, 5 fF on y; then the report lines given,
    # report_power and exit
    printf '%s\n' "read_liberty $lib" "read_verilog $1" "link_design $2" "create_clock -name vclk -period 10" \
        "set_input_delay 0 -clock vclk $3" "set_output_delay 0 -clock vclk [get_ports y]" \
        "set_input_transition 0.04 $3" "set_load 0.005 [get_ports y]"
    shift 3
    printf '%s\n' "$@" report_power exit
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
sta_tcl "$tmp/chain.v" chain "[get_ports a]" "report_checks -path_delay max -fields {slew cap} -digits 4" > "$tmp/sta.tcl"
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
sta_tcl "$tmp/cells.v" cells "[all_inputs]" "report_checks -path_delay max -fields {slew cap} -digits 4" \
    "report_check_types -max_capacitance -max_slew" > "$tmp/sta2.tcl"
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
# OpenROAD's reads: the platform's tech LEF (flow/platform/minirail/config.mk) and the cell LEF: $LEF, else
# minirail.lef next to the Verilog, else the committed lef/minirail.lef
root=$(dirname "$here")
cl=${LEF:-$(dirname "$v")/minirail.lef}; [ -f "$cl" ] || cl=$root/lef/minirail.lef
tech=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
abcscr=${FLOW_HOME:-/opt/orfs/flow}/scripts/abc_speed.script

# Tie cells (outputs with the constant functions "1" and "0"; char/tie_reads.py writes the designs and
# checks what the tools made of them): OpenSTA reads them as constants, Yosys' hilomap maps constants
# to them as ORFS synth.tcl runs it, OpenROAD's insert_tiecells and repair_tie_fanout take them.
if ! tie=$(python3 "$here/tie_reads.py" info "$lib"); then
    echo "FAIL tie cells: $tie"; fail=1
elif [ "$tie" = none ]; then
    echo "ok   no tie cell (none in char/cells.json, none in the Liberty)"
else
    # shellcheck disable=SC2086  # four words
    set -- $tie; hic=$1; hip=$2; loc=$3; lop=$4
    python3 "$here/tie_reads.py" designs "$lib" "$tmp" > /dev/null
    # OpenSTA: a -> nand2 (B from the 1 port) -> nor2 (B from the 0 port) -> y is a path only if both
    # constants are read right; the same netlist with the two ports traded must have none
    for d in tie_sta tie_sta_swapped; do
        sta_tcl "$tmp/$d.v" tiechain "[get_ports a]" "report_checks -path_delay max -digits 4" > "$tmp/$d.tcl"
        sta -no_init -exit "$tmp/$d.tcl" > "$tmp/$d.log" 2>&1; echo $? > "$tmp/$d.rc"
    done
    cat "$tmp/tie_sta.log" "$tmp/tie_sta_swapped.log" > "$tmp/tie_sta_both.log"
    if grep -q 'data arrival time' "$tmp/tie_sta.log" && grep -q '^No paths found' "$tmp/tie_sta_swapped.log"; then
        step "sta: $hic.$hip = 1 and $loc.$lop = 0 enable a nand2 and a nor2 (the ports traded: no path)" \
            "$tmp/tie_sta_both.log" $(( $(cat "$tmp/tie_sta.rc") + $(cat "$tmp/tie_sta_swapped.rc") ))
    else
        echo "FAIL sta: tie constants ($hic.$hip = 1, $loc.$lop = 0): the path a -> y is" \
            "$(grep -q 'data arrival time' "$tmp/tie_sta.log" && echo found || echo missing) with the tie," \
            "$(grep -q '^No paths found' "$tmp/tie_sta_swapped.log" && echo absent || echo found) with its ports traded"
        fail=1
    fi
    # Yosys as ORFS synth.tcl: ABC with ORFS's own script (read in place), then hilomap -singleton
    cat > "$tmp/tie.ys" <<EOT
read_liberty -lib $lib
read_verilog $tmp/tie_yosys.v
synth -top tietop -flatten -run :fine
techmap
opt -purge
abc -script $abcscr -liberty $lib
opt_clean -purge
setundef -zero
splitnets
opt_clean -purge
hilomap -singleton -hicell $hic $hip -locell $loc $lop
opt_clean
stat -liberty $lib
check -assert -mapped
write_verilog -noattr $tmp/tie_yosys_out.v
EOT
    if [ -f "$abcscr" ]; then
        yosys -q -l "$tmp/ty.log" "$tmp/tie.ys" > /dev/null 2>&1; rc=$?
        [ $rc -eq 0 ] && { out=$(python3 "$here/tie_reads.py" yosys "$tmp/tie_yosys_out.v" "$lib") || rc=1; echo "$out" >> "$tmp/ty.log"; }
        step "yosys abc (ORFS abc_speed.script) + hilomap -hicell $hic $hip -locell $loc $lop" "$tmp/ty.log" $rc
        tail -1 "$tmp/ty.log" | sed 's/^/     /'
    else
        echo "FAIL yosys hilomap: no ORFS ABC script at $abcscr (FLOW_HOME)"; fail=1
    fi
    # OpenROAD: the platform's tech LEF and the cell LEF (cl, tech above); every Liberty cell must be in it,
    # PRELAYOUT=1 (char/run_char.sh with no LEF) lets placeholder macros stand in for those that are not.
    missing=$(python3 "$here/tie_reads.py" placeholder "$lib" "$cl" "$tmp/placeholder.lef")
    if [ "$missing" != none ] && [ "${PRELAYOUT:-0}" != 1 ]; then
        echo "FAIL openroad: $missing in the Liberty but not in $cl"; fail=1
    else
        {
            echo "read_lef $tech"; echo "read_lef $cl"
            [ "$missing" != none ] && echo "read_lef $tmp/placeholder.lef"
            cat <<EOT
read_liberty $lib
read_verilog $tmp/tie_or.v
link_design tiefan
initialize_floorplan -die_area {0 0 40 40} -core_area {4.6 4.76 35.42 35.7} -site minirail_site
set x 5.06
foreach inst [get_cells *] { place_inst -name [get_name \$inst] -location [list \$x 7.14] -status PLACED; set x [expr {\$x + 2.76}] }
insert_tiecells $loc/$lop -prefix TIELO_
insert_tiecells $hic/$hip -prefix TIEHI_
set lo_lib [get_name [get_property [lindex [get_lib_cell $loc] 0] library]]
set hi_lib [get_name [get_property [lindex [get_lib_cell $hic] 0] library]]
repair_tie_fanout -separation 1 \$lo_lib/$loc/$lop
repair_tie_fanout -separation 1 \$hi_lib/$hic/$hip
foreach inst [[ord::get_db_block] getInsts] {
  foreach it [\$inst getITerms] {
    if {[\$it getNet] ne "NULL" && [[\$it getMTerm] getSigType] eq "SIGNAL"} {
      puts "CONN [\$inst getName] [[\$inst getMaster] getName] [[\$it getMTerm] getName] [[\$it getNet] getName]"
    }
  }
}
exit
EOT
        } > "$tmp/tie_or.tcl"
        openroad -no_init -exit "$tmp/tie_or.tcl" > "$tmp/or.log" 2>&1; rc=$?
        [ $rc -eq 0 ] && { out=$(python3 "$here/tie_reads.py" openroad "$tmp/or.log" "$lib") || rc=1; echo "$out" >> "$tmp/or.log"; }
        what="openroad read_lef + read_liberty, insert_tiecells + repair_tie_fanout on $hic"
        [ "$missing" != none ] && what="$what (pre-layout: placeholder LEF macros for $missing)"
        step "$what" "$tmp/or.log" $rc
        tail -1 "$tmp/or.log" | sed 's/^/     /'
    fi
fi
# Isolation cells (char/cells.json "isolation"; char/iso_reads.py): the Liberty's attributes against cells.json,
# and that gate failing on planted faults; OpenSTA's constants through the clamps; ABC kept off the cells by the
# platform's DONT_USE_CELLS (and taking them without it); OpenROAD inserting them from a UPF
# (flow/signoff/upf_iso.sh on flow/blocks/iso_upf).
if ! iso=$(python3 "$here/iso_reads.py" info "$lib"); then
    echo "FAIL isolation cells: $iso"; fail=1
elif [ "$iso" = none ]; then
    echo "ok   no isolation cell (none in char/cells.json, none in the Liberty)"
else
    echo "ok   isolation attributes against char/cells.json: $(echo "$iso" | awk '{printf "%s%s (enable %s, data %s, clamp %s)", (NR > 1 ? ", " : ""), $1, $2, $3, $4}')"
    if python3 "$here/iso_reads.py" plant "$lib" "$tmp/plant" > "$tmp/plant.txt"; then
        while read -r name what; do
            out=$(python3 "$here/iso_reads.py" info "$tmp/plant/$name.lib"); rc=$?
            if [ $rc -eq 1 ]; then
                echo "ok   planted fault caught: $what ($(echo "$out" | sed 's/^[^:]*: //' | cut -c1-110))"
            else
                echo "FAIL planted fault not caught by the isolation gate (exit $rc): $what: $out"; fail=1
            fi
        done < "$tmp/plant.txt"
    else
        echo "FAIL planting isolation faults: $(cat "$tmp/plant.txt")"; fail=1
    fi
    python3 "$here/iso_reads.py" designs "$lib" "$tmp" > /dev/null
    # OpenSTA: a -> every isolation cell in a chain -> y, each enable e<k> a port: with every enable at 1 the
    # path exists; with any one at 0 its clamp is a constant and there is none. The same on the Liberty whose
    # first isolation cell has its enable inverted (a planted fault) must miss.
    ens=$(echo "$iso" | awk '{printf "%se%d", (NR > 1 ? " " : ""), NR - 1}')
    sta_iso() {  # LIB TAG: sets want (what was missed) and rcs; logs into $tmp/iso_sta_TAG_both.log
        rm -f "$tmp/iso_sta_$2_both.log"; rcs=0; want=""; keep=$lib; lib=$1   # sta_tcl reads $lib
        for k in all $ens; do
            cases=""
            for e in $ens; do cases="$cases set_case_analysis $([ "$e" = "$k" ] && echo 0 || echo 1) [get_ports $e];"; done
            sta_tcl "$tmp/iso_sta.v" isochain "[get_ports a]" "$cases" \
                "report_checks -from [get_ports a] -to [get_ports y] -digits 4" > "$tmp/iso_sta_$2_$k.tcl"
            sta -no_init -exit "$tmp/iso_sta_$2_$k.tcl" > "$tmp/iso_sta_$2_$k.log" 2>&1; rcs=$((rcs + $?))
            cat "$tmp/iso_sta_$2_$k.log" >> "$tmp/iso_sta_$2_both.log"
            if [ "$k" = all ]; then grep -q 'data arrival time' "$tmp/iso_sta_$2_$k.log" || want="$want no path with every enable at 1;"
            else grep -q '^No paths found' "$tmp/iso_sta_$2_$k.log" || want="$want a path with $k = 0;"; fi
        done
        lib=$keep
    }
    sta_iso "$tmp/plant/enable_inverted.lib" fault; fault_want=$want
    sta_iso "$lib" clean
    if [ -z "$want" ] && [ -n "$fault_want" ]; then
        step "sta: a -> y through $(echo "$iso" | awk '{printf "%s%s", (NR > 1 ? ", " : ""), $1}'): a path with every enable at 1, none with any one at 0 (its clamp)" \
            "$tmp/iso_sta_clean_both.log" $rcs
        echo "     planted fault (enable_inverted.lib) missed:$fault_want"
    else
        echo "FAIL sta: isolation clamps:${want:- read right}; planted fault (enable inverted):${fault_want:- not caught}"; fail=1
    fi
    # Yosys/ABC as ORFS synth.tcl (abc_speed.script, -dont_use per DONT_USE_CELLS) on the cells' functions as
    # plain logic: with the platform's list no isolation cell is used; with the isolation cells taken off the
    # list (the fault) ABC uses them, so the design does exercise it
    dont=$(make -s --no-print-directory -f "$root/flow/signoff/print_var.mk" PLATFORM_DIR="$root/flow/platform/minirail" print-DONT_USE_CELLS)
    isocells=$(echo "$iso" | awk '{print $1}')
    nodont=$(for c in $dont; do echo "$isocells" | grep -qx "$c" || printf '%s ' "$c"; done)
    for variant in platform fault; do
        args=""; list=$dont; [ $variant = fault ] && list=$nodont
        for c in $list; do args="$args -dont_use $c"; done
        printf '%s\n' "read_liberty -lib $lib" "read_verilog $tmp/iso_yosys.v" "synth -top isoabc -flatten -run :fine" \
            techmap "opt -purge" "abc -script $abcscr -liberty $lib$args" "opt_clean -purge" "stat -liberty $lib" \
            "check -assert -mapped" "write_verilog -noattr $tmp/iso_yosys_$variant.v" > "$tmp/iso_$variant.ys"
        yosys -q -l "$tmp/iso_y_$variant.log" "$tmp/iso_$variant.ys" > /dev/null 2>&1; echo $? > "$tmp/iso_y_$variant.rc"
    done
    if [ ! -f "$abcscr" ]; then
        echo "FAIL yosys abc: no ORFS ABC script at $abcscr (FLOW_HOME)"; fail=1
    elif [ "$(cat "$tmp/iso_y_platform.rc")" -ne 0 ] || [ "$(cat "$tmp/iso_y_fault.rc")" -ne 0 ]; then
        echo "FAIL yosys abc on the isolation functions:"; grep -hi 'error' "$tmp/iso_y_platform.log" "$tmp/iso_y_fault.log" | head -5; fail=1
    else
        used=$(python3 "$here/iso_reads.py" yosys "$tmp/iso_yosys_platform.v" "$lib"); rc=$?
        if ! faulty=$(python3 "$here/iso_reads.py" yosys "$tmp/iso_yosys_fault.v" "$lib"); then
            echo "$used; fault (isolation cells off DONT_USE_CELLS): $faulty" >> "$tmp/iso_y_platform.log"
            step "yosys abc -dont_use (DONT_USE_CELLS of flow/platform/minirail) leaves the isolation cells alone" \
                "$tmp/iso_y_platform.log" $rc
            echo "     platform: $used; fault (isolation cells off the list): $faulty"
        else
            echo "FAIL yosys abc: without the isolation cells in DONT_USE_CELLS ABC still does not use them" \
                "($faulty), so the design proves nothing"; fail=1
        fi
    fi
    # OpenROAD: read_upf + initialize_floorplan inserts the isolation cells into flow/blocks/iso_upf
    missing=$(python3 "$here/tie_reads.py" placeholder "$lib" "$cl" "$tmp/placeholder_iso.lef")
    if [ "$missing" != none ] && [ "${PRELAYOUT:-0}" != 1 ]; then
        echo "FAIL openroad upf: $missing in the Liberty but not in $cl"; fail=1
    else
        extra=""; [ "$missing" != none ] && extra=$tmp/placeholder_iso.lef
        EXTRA_LEF=$extra MINIRAIL_LIB=$lib MINIRAIL_LEF=$cl "$root/flow/signoff/upf_iso.sh" "$tmp/upf" > "$tmp/upf.log" 2>&1; rc=$?
        cat "$tmp/upf.log" >> "$tmp/upf/openroad.log"
        what="openroad read_upf + initialize_floorplan (flow/blocks/iso_upf) inserts the isolation cells the spec asks for"
        [ "$missing" != none ] && what="$what (pre-layout: placeholder LEF macros for $missing)"
        step "$what" "$tmp/upf/openroad.log" $rc
        grep -m1 '^UPF_ISO crossings' "$tmp/upf.log" | sed 's/^/     /'
        [ $rc -ne 0 ] && grep -E 'FAIL|upf_iso' "$tmp/upf.log" | head -8 | sed 's/^/     /'
    fi
fi
# Level shifters (char/cells.json "level_shifter"; char/ls_reads.py): the Liberty's attributes against cells.json,
# and that gate failing on planted faults (passing just inside its voltage tolerance); OpenSTA timing a -> the
# shifter -> y and adding its internal power over VPWR and VDDL (related_pg_pin); the platform's DONT_USE_CELLS
# holding it and ABC, buffering a wide net, leaving it alone; OpenROAD reading its LEF master (double height,
# VDDL a power terminal).
if ! ls=$(python3 "$here/ls_reads.py" info "$lib"); then
    echo "FAIL level shifters: $ls"; fail=1
elif [ "$ls" = none ]; then
    echo "ok   no level shifter (none in char/cells.json, none in the Liberty)"
else
    lscells=$(echo "$ls" | awk '{print $1}')
    echo "ok   level-shifter attributes against char/cells.json: $(echo "$ls" | awk '{printf "%s%s (%s, input supply %s at %s V)", (NR > 1 ? ", " : ""), $1, $2, $3, $4}')"
    out=$(python3 "$here/ls_reads.py" gates); rc=$?
    [ $rc -eq 0 ] && echo "ok   level-shifter gates just past / just inside: $out" || { echo "FAIL level-shifter gates: $out"; fail=1; }
    if python3 "$here/ls_reads.py" plant "$lib" "$tmp/lsplant" > "$tmp/lsplant.txt"; then
        while read -r name expect what; do
            out=$(python3 "$here/ls_reads.py" info "$tmp/lsplant/$name.lib"); rc=$?
            if [ "$expect" = fail ] && [ $rc -eq 1 ]; then
                echo "ok   planted fault caught: $what ($(echo "$out" | sed 's/^[^:]*: //' | cut -c1-110))"
            elif [ "$expect" = pass ] && [ $rc -eq 0 ]; then
                echo "ok   just inside the gate, passes: $what"
            else
                echo "FAIL level-shifter gate (exit $rc, want $expect): $what: $out"; fail=1
            fi
        done < "$tmp/lsplant.txt"
    else
        echo "FAIL planting level-shifter faults: $(cat "$tmp/lsplant.txt")"; fail=1
    fi
    python3 "$here/ls_reads.py" designs "$lib" "$tmp" > /dev/null
    # OpenSTA: a -> the first level shifter -> y, and its internal power from report_power on the Liberty, on one
    # with each arc's groups merged (tables summed: what the split must come to) and on the planted fault with
    # related_pg_pin dropped (OpenSTA then averages the groups: it must differ)
    python3 "$here/ls_reads.py" merged "$lib" "$tmp/ls_merged.lib" > /dev/null
    keep=$lib; rcs=0
    for v in clean merged fault; do
        case $v in clean) lib=$keep ;; merged) lib=$tmp/ls_merged.lib ;; fault) lib=$tmp/lsplant/no_related_pg_pin.lib ;; esac
        sta_tcl "$tmp/ls_sta.v" lschain "[get_ports a]" "report_checks -path_delay max -fields {slew cap} -digits 4" \
            "report_power -digits 6" > "$tmp/ls_sta_$v.tcl"
        sta -no_init -exit "$tmp/ls_sta_$v.tcl" > "$tmp/ls_sta_$v.log" 2>&1; rcs=$((rcs + $?))
    done
    lib=$keep
    if out=$(python3 "$here/ls_reads.py" power "$tmp/ls_sta_clean.log" "$tmp/ls_sta_merged.log" "$tmp/ls_sta_fault.log") \
            && grep -q 'data arrival time' "$tmp/ls_sta_clean.log"; then
        cat "$tmp/ls_sta_merged.log" "$tmp/ls_sta_fault.log" | grep -Ei 'warning|error' >> "$tmp/ls_sta_clean.log"
        step "sta: a -> $(echo "$lscells" | head -1) -> y timed, its internal power the sum over VPWR and VDDL" "$tmp/ls_sta_clean.log" $rcs
        grep -m1 'data arrival time' "$tmp/ls_sta_clean.log" | sed 's/^ */     /'
        echo "     $out"
    else
        echo "FAIL sta through the level shifter: $out"; grep -Ei 'warning|error' "$tmp/ls_sta_clean.log" | head -5; fail=1
    fi
    # the platform's DONT_USE_CELLS must hold every level shifter (and the gate fails on the list without them)
    dont=$(make -s --no-print-directory -f "$root/flow/signoff/print_var.mk" PLATFORM_DIR="$root/flow/platform/minirail" print-DONT_USE_CELLS)
    nols=$(for c in $dont; do echo "$lscells" | grep -qx "$c" || printf '%s ' "$c"; done)
    # shellcheck disable=SC2086  # one word per cell
    if out=$(python3 "$here/ls_reads.py" dontuse $dont); then
        # shellcheck disable=SC2086
        if bad=$(python3 "$here/ls_reads.py" dontuse $nols); then
            echo "FAIL DONT_USE_CELLS gate: the list without the level shifters passes ($bad)"; fail=1
        else
            echo "ok   $out (flow/platform/minirail/config.mk); the list without them fails: $bad"
        fi
    else
        echo "FAIL $out (flow/platform/minirail/config.mk)"; fail=1
    fi
    # Yosys/ABC as ORFS synth.tcl (abc_speed.script, -dont_use per DONT_USE_CELLS, the platform's ABC driver cell
    # and load, a 500 ps clock) on one input driving a wide fanout, which ABC buffers: with the platform's list no
    # level shifter is used (ABC takes the buffers); with the level shifters taken off the list and the buffers
    # put on it instead (the fault), ABC does buffer with a level shifter, so the design exercises the gate
    bl=$(python3 "$here/ls_reads.py" buffers "$lib") || { echo "FAIL $bl"; fail=1; }
    bufs=$(echo "$bl" | sed -n 1p); inv=$(echo "$bl" | sed -n 2p)
    drv=$(make -s --no-print-directory -f "$root/flow/signoff/print_var.mk" PLATFORM_DIR="$root/flow/platform/minirail" print-ABC_DRIVER_CELL)
    load=$(make -s --no-print-directory -f "$root/flow/signoff/print_var.mk" PLATFORM_DIR="$root/flow/platform/minirail" print-ABC_LOAD_IN_FF)
    for variant in platform fault; do
        args=""; list=$dont; d=$drv
        [ $variant = fault ] && { list="$nols $bufs"; d=$inv; }
        for c in $list; do args="$args -dont_use $c"; done
        printf 'set_driving_cell %s\nset_load %s\n' "$d" "$load" > "$tmp/ls_$variant.constr"
        printf '%s\n' "read_liberty -lib $lib" "read_verilog $tmp/ls_yosys.v" "synth -top lsabc -flatten -run :fine" \
            techmap "opt -purge" "abc -script $abcscr -liberty $lib$args -constr $tmp/ls_$variant.constr -D 500" \
            "opt_clean -purge" "stat -liberty $lib" "check -assert -mapped" "write_verilog -noattr $tmp/ls_yosys_$variant.v" \
            > "$tmp/ls_$variant.ys"
        yosys -q -l "$tmp/ls_y_$variant.log" "$tmp/ls_$variant.ys" > /dev/null 2>&1; echo $? > "$tmp/ls_y_$variant.rc"
    done
    if [ ! -f "$abcscr" ]; then
        echo "FAIL yosys abc: no ORFS ABC script at $abcscr (FLOW_HOME)"; fail=1
    elif [ "$(cat "$tmp/ls_y_platform.rc")" -ne 0 ] || [ "$(cat "$tmp/ls_y_fault.rc")" -ne 0 ]; then
        echo "FAIL yosys abc on the wide net:"; grep -hi 'error' "$tmp/ls_y_platform.log" "$tmp/ls_y_fault.log" | head -5; fail=1
    else
        used=$(python3 "$here/ls_reads.py" yosys "$tmp/ls_yosys_platform.v" "$lib"); rc=$?
        if echo "$used" | grep -q ', 0 buffers'; then
            echo "FAIL yosys abc: ABC inserted no buffer on the wide net ($used), so the design proves nothing"; fail=1
        elif ! faulty=$(python3 "$here/ls_reads.py" yosys "$tmp/ls_yosys_fault.v" "$lib"); then
            echo "$used; fault (level shifters off DONT_USE_CELLS, buffers on it): $faulty" >> "$tmp/ls_y_platform.log"
            step "yosys abc -dont_use (DONT_USE_CELLS of flow/platform/minirail) buffers the wide net without a level shifter" \
                "$tmp/ls_y_platform.log" $rc
            echo "     platform: $used; fault (level shifters off the list, the buffers on it): $faulty"
        else
            echo "FAIL yosys abc: with the level shifters the only buffers ABC may take it still does not use them" \
                "($faulty), so the design proves nothing"; fail=1
        fi
    fi
    # OpenROAD: the tech and cell LEF (placeholder macros for a pre-layout library), the Liberty and ls_sta.v linked,
    # timed and its power reported; each level shifter's master double height on minirail_dbl_site with VDDL a
    # POWER terminal. A LEF with the first level shifter single height and VDDL a SIGNAL (the fault) must fail.
    missing=$(python3 "$here/tie_reads.py" placeholder "$lib" "$cl" "$tmp/placeholder_ls.lef")
    if [ "$missing" != none ] && [ "${PRELAYOUT:-0}" != 1 ]; then
        echo "FAIL openroad: $missing in the Liberty but not in $cl"; fail=1
    else
        first=$(echo "$lscells" | head -1); sup=$(echo "$ls" | head -1 | awk '{print $3}')
        src=$cl; echo "$missing" | grep -qw "$first" && src=$tmp/placeholder_ls.lef
        # the fault: the first level shifter's macro from $src with one row's height on minirail_site, its supply a signal
        awk -v m="$first" -v s="$sup" '
            $1 == "MACRO" { inm = ($2 == m) } $1 == "END" && $2 == m { inm = 0 }
            inm && $1 == "SIZE" { $4 = "2.38" } inm && $1 == "SITE" { $2 = "minirail_site" }
            inm && $1 == "PIN" { inp = ($2 == s) } inm && inp && $1 == "USE" { $2 = "SIGNAL" }
            { print }' "$src" > "$tmp/ls_fault.lef"
        for v in clean fault; do
            {
                echo "read_lef $tech"
                if [ $v = fault ] && [ "$src" = "$cl" ]; then echo "read_lef $tmp/ls_fault.lef"; else echo "read_lef $cl"; fi
                if [ "$missing" != none ]; then
                    [ $v = fault ] && [ "$src" != "$cl" ] && echo "read_lef $tmp/ls_fault.lef" || echo "read_lef $tmp/placeholder_ls.lef"
                fi
                cat <<EOT
read_liberty $lib
read_verilog $tmp/ls_sta.v
link_design lschain
set db [ord::get_db]
set dbu [[\$db getTech] getDbUnitsPerMicron]
foreach name {$lscells} {
  set m [\$db findMaster \$name]
  puts "MASTER \$name [expr {[\$m getHeight] / double(\$dbu)}] [[\$m getSite] getName]"
  foreach mt [\$m getMTerms] { puts "MTERM \$name [\$mt getName] [\$mt getSigType]" }
}
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.04 [get_ports a]
set_load 0.005 [get_ports y]
report_checks -path_delay max -digits 4
report_power
exit
EOT
            } > "$tmp/ls_or_$v.tcl"
            openroad -no_init -exit "$tmp/ls_or_$v.tcl" > "$tmp/ls_or_$v.log" 2>&1; echo $? > "$tmp/ls_or_$v.rc"
        done
        rc=$(cat "$tmp/ls_or_clean.rc")
        out=$(python3 "$here/ls_reads.py" openroad "$tmp/ls_or_clean.log" "$lib") || rc=1
        grep -q 'data arrival time' "$tmp/ls_or_clean.log" || { rc=1; out="$out; no path a -> y"; }
        if faulty=$(python3 "$here/ls_reads.py" openroad "$tmp/ls_or_fault.log" "$lib"); then
            echo "FAIL openroad: the LEF with $first single height and $sup a signal passes ($faulty)"; fail=1
        else
            what="openroad read_lef + read_liberty, a -> $first -> y timed and its power reported"
            [ "$missing" != none ] && what="$what (pre-layout: placeholder LEF macros for $missing)"
            step "$what" "$tmp/ls_or_clean.log" "$rc"
            echo "     $out; fault ($first single height, $sup a signal): $faulty"
        fi
    fi
fi
[ -n "${KEEP:-}" ] && cp "$tmp/sta.log" "$KEEP" && cp "$tmp/sta2.log" "$KEEP.cells"
exit $fail
