# minirail__inv_4 — inverter, drive 4

| | |
|---|---|
| Function | `Y = !A` |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 2.30 × 2.38 µm = 5 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 5.4740 µm² (sky130_fd_sc_hd__inv_4: 6.256 µm²) |
| Devices | XMN `sky130_fd_pr__nfet_01v8` W 1.68 / L 0.15 in total, 4 fingers of 0.42 µm; XMP `sky130_fd_pr__pfet_01v8_hvt` W 2.20 / L 0.15, 4 fingers of 0.55 µm (the generator folds each device into equal fingers that share diffusion: alternate source / drain strips, Y on every second one). |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A (input), Y (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A Y VPWR VGND VPB VNB` — benches bind extracted netlists by name |
| Timing arcs | A → Y, negative_unate |

## Targets and results (tt, 25 °C, 1.8 V, 20 ps input edges 0–100 %, 5 fF load)

The library's targets, the same for every logic cell: energy at most the kit's cell of the same name,
tpd at most 1.5 × the kit cell's (both from the README's table: one bench, both cells Magic-extracted),
output transition at most 120 ps, input capacitance at most the kit cell's Liberty pin capacitance,
leakage at most 5 pW and max_capacitance at least 20 fF per unit of drive. Bench: `tb_inv_4.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| energy per transition from VPWR + VPB (load C·V² included) | ≤ 18.17 fJ (the kit cell's) | 12.12 fJ (Y rise 27.64 / fall -3.39) | 14.45 fJ (Y rise 31.69 / fall -2.80) |
| tpd, mean of the 50 % delays | ≤ 33.6 ps (1.5 × the kit cell's 22.4) | 23.7 ps (fall 14.8 / rise 32.6) | 28.5 ps (fall 18.1 / rise 38.8) |
| output transition 20–80 %, slowest edge | ≤ 120 ps | 29.7 ps (rise 29.7 / fall 9.5) | 36.4 ps (rise 36.4 / fall 12.7) |
| input capacitance (charge through the input source / 1.8 V) | ≤ A 9.00 fF (the kit cell's Liberty) | A 4.89 fF | A 6.00 fF |
| leakage power, mean over the input states | ≤ 20 pW | 1.68 pW | 5.22 pW |
| max_capacitance (Liberty): the load at which the output transition reaches max_transition 0.5 ns at 0.5 ns input slew | ≥ 80 fF | — | 100.1 fF |

## Views

- `inv_4.cdl` — schematic (hand written)
- `tb_inv_4.spice` — ngspice bench; run `cells/run_bench.sh cells/inv_4 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]`)
