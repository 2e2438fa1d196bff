# minirail__buf_1 — buffer, drive 1

| | |
|---|---|
| Function | `X = A` (two inverters, internal net `an`) |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 1.84 × 2.38 µm = 4 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 4.3792 µm² (sky130_fd_sc_hd__buf_1: 3.754 µm²) |
| Devices | input stage XMN1 `sky130_fd_pr__special_nfet_01v8` W 0.36, XMP1 `sky130_fd_pr__pfet_01v8_hvt` W 0.42 (as small as the template allows: light load on A); output stage XMN2 `sky130_fd_pr__special_nfet_01v8` W 0.36, XMP2 `sky130_fd_pr__pfet_01v8_hvt` W 0.55 (as inv_1). All L 0.15, single fingers. The 0.36 µm nfets are legal inside areaid.standardc. |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A (input), X (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A X VPWR VGND VPB VNB` — benches bind extracted netlists by name |
| Timing arcs | A → X, positive_unate |

## Targets and results (tt, 25 °C, 1.8 V, 20 ps input edges 0–100 %, 5 fF load)

The library's targets, the same for every logic cell: energy at most the kit's cell of the same name,
tpd at most 1.5 × the kit cell's (both from the README's table: one bench, both cells Magic-extracted),
output transition at most 120 ps, input capacitance at most the kit cell's Liberty pin capacitance,
leakage at most 5 pW and max_capacitance at least 20 fF per unit of drive. Bench: `tb_buf_1.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| energy per transition from VPWR + VPB (load C·V² included) | ≤ 17.37 fJ (the kit cell's) | 11.89 fJ (X rise 18.57 / fall 5.22) | 14.80 fJ (X rise 20.68 / fall 8.91) |
| tpd, mean of the 50 % delays | ≤ 144.8 ps (1.5 × the kit cell's 96.5) | 90.5 ps (fall 82.6 / rise 98.4) | 117.5 ps (fall 117.3 / rise 117.7) |
| output transition 20–80 %, slowest edge | ≤ 120 ps | 103.1 ps (rise 103.1 / fall 39.9) | 114.0 ps (rise 114.0 / fall 48.8) |
| input capacitance (charge through the input source / 1.8 V) | ≤ A 2.10 fF (the kit cell's Liberty) | A 1.00 fF | A 1.53 fF |
| leakage power, mean over the input states | ≤ 5 pW | 3.41 pW | 3.38 pW |
| max_capacitance (Liberty): the load at which the output transition reaches max_transition 0.5 ns at 0.5 ns input slew | ≥ 20 fF | — | 25.0 fF |

## Views

- `buf_1.cdl` — schematic (hand written)
- `tb_buf_1.spice` — ngspice bench; run `cells/run_bench.sh cells/buf_1 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]`)
