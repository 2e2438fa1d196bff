# minirail__buf_4 — buffer, drive 4

| | |
|---|---|
| Function | `X = A` (two inverters, internal net `an`) |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 3.22 × 2.38 µm = 7 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 7.6636 µm² (sky130_fd_sc_hd__buf_4: 7.507 µm²) |
| Devices | input stage XMN1 `sky130_fd_pr__nfet_01v8` W 0.42, XMP1 `sky130_fd_pr__pfet_01v8_hvt` W 0.63 (single fingers; a fanout of about 4 to the output stage); output stage as inv_4: XMN2 `sky130_fd_pr__nfet_01v8` W 1.68 in total, 4 fingers of 0.42 µm; XMP2 `sky130_fd_pr__pfet_01v8_hvt` W 2.20, 4 fingers of 0.55 µm. All L 0.15. |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A (input), X (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A X VPWR VGND VPB VNB` — benches bind extracted netlists by name |
| Timing arcs | A → X, positive_unate |

## Targets and results (tt, 25 °C, 1.8 V, 20 ps input edges 0–100 %, 5 fF load)

The library's targets, the same for every logic cell: energy at most the kit's cell of the same name,
tpd at most 1.5 × the kit cell's (both from the README's table: one bench, both cells Magic-extracted),
output transition at most 120 ps, input capacitance at most the kit cell's Liberty pin capacitance,
leakage at most 5 pW and max_capacitance at least 20 fF per unit of drive. Bench: `tb_buf_4.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| energy per transition from VPWR + VPB (load C·V² included) | ≤ 34.70 fJ (the kit cell's) | 20.53 fJ (X rise 26.21 / fall 14.85) | 25.58 fJ (X rise 30.41 / fall 20.75) |
| tpd, mean of the 50 % delays | ≤ 155.7 ps (1.5 × the kit cell's 103.8) | 88.5 ps (fall 100.9 / rise 76.1) | 115.2 ps (fall 133.5 / rise 96.8) |
| output transition 20–80 %, slowest edge | ≤ 120 ps | 33.8 ps (rise 33.8 / fall 25.5) | 41.8 ps (rise 41.8 / fall 34.5) |
| input capacitance (charge through the input source / 1.8 V) | ≤ A 2.40 fF (the kit cell's Liberty) | A 1.32 fF | A 1.88 fF |
| leakage power, mean over the input states | ≤ 20 pW | 3.01 pW | 6.54 pW |
| max_capacitance (Liberty): the load at which the output transition reaches max_transition 0.5 ns at 0.5 ns input slew | ≥ 80 fF | — | 100.6 fF |

## Views

- `buf_4.cdl` — schematic (hand written)
- `tb_buf_4.spice` — ngspice bench; run `cells/run_bench.sh cells/buf_4 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]`)
