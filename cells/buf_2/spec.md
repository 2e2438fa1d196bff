# minirail__buf_2 — buffer, drive 2

| | |
|---|---|
| Function | `X = A` (two inverters, internal net `an`) |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 2.30 × 2.38 µm = 5 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 5.4740 µm² (sky130_fd_sc_hd__buf_2: 5.005 µm²) |
| Devices | input stage as inv_1: XMN1 `sky130_fd_pr__special_nfet_01v8` W 0.36, XMP1 `sky130_fd_pr__pfet_01v8_hvt` W 0.55 (single fingers); output stage as inv_2: XMN2 `sky130_fd_pr__nfet_01v8` W 0.84 in total, 2 fingers of 0.42 µm; XMP2 `sky130_fd_pr__pfet_01v8_hvt` W 1.10, 2 fingers of 0.55 µm. All L 0.15. |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A (input), X (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A X VPWR VGND VPB VNB` — benches bind extracted netlists by name |
| Timing arcs | A → X, positive_unate |

## Targets and results (tt, 25 °C, 1.8 V, 20 ps input edges 0–100 %, 5 fF load)

The library's targets, the same for every logic cell: energy at most the kit's cell of the same name,
tpd at most 1.5 × the kit cell's (both from the README's table: one bench, both cells Magic-extracted),
output transition at most 120 ps, input capacitance at most the kit cell's Liberty pin capacitance,
leakage at most 5 pW and max_capacitance at least 20 fF per unit of drive. Bench: `tb_buf_2.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| energy per transition from VPWR + VPB (load C·V² included) | ≤ 22.83 fJ (the kit cell's) | 15.15 fJ (X rise 21.34 / fall 8.96) | 18.47 fJ (X rise 23.94 / fall 13.00) |
| tpd, mean of the 50 % delays | ≤ 157.1 ps (1.5 × the kit cell's 104.7) | 78.8 ps (fall 83.4 / rise 74.3) | 102.9 ps (fall 113.7 / rise 92.0) |
| output transition 20–80 %, slowest edge | ≤ 120 ps | 54.9 ps (rise 54.9 / fall 27.1) | 61.7 ps (rise 61.7 / fall 35.4) |
| input capacitance (charge through the input source / 1.8 V) | ≤ A 1.73 fF (the kit cell's Liberty) | A 1.15 fF | A 1.66 fF |
| leakage power, mean over the input states | ≤ 10 pW | 2.83 pW | 3.92 pW |
| max_capacitance (Liberty): the load at which the output transition reaches max_transition 0.5 ns at 0.5 ns input slew | ≥ 40 fF | — | 50.5 fF |

## Views

- `buf_2.cdl` — schematic (hand written)
- `tb_buf_2.spice` — ngspice bench; run `cells/run_bench.sh cells/buf_2 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]`)
