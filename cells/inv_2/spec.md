# minirail__inv_2 — inverter, drive 2

| | |
|---|---|
| Function | `Y = !A` |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 1.38 × 2.38 µm = 3 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 3.2844 µm² (sky130_fd_sc_hd__inv_2: 3.754 µm²) |
| Devices | XMN `sky130_fd_pr__nfet_01v8` W 0.84 / L 0.15 in total, folded by the generator into 2 fingers of 0.42 µm that share the output diffusion (nfet_01v8 from 0.42 µm per finger; a narrower standard-cell finger would be special_nfet_01v8, another model card and LVS class); XMP `sky130_fd_pr__pfet_01v8_hvt` W 1.10 / L 0.15, 2 fingers of 0.55 µm. ndiff from y = 0.235, pdiff hangs from y = 2.145 as in inv_1. |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A (input), Y (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A Y VPWR VGND VPB VNB` — benches bind extracted netlists by name |
| Timing arcs | A → Y, negative_unate |

## Targets and results (tt, 25 °C, 1.8 V, 20 ps input edges 0–100 %, 5 fF load)

The library's targets, the same for every logic cell: energy at most the kit's cell of the same name,
tpd at most 1.5 × the kit cell's (both from the README's table: one bench, both cells Magic-extracted),
output transition at most 120 ps, input capacitance at most the kit cell's Liberty pin capacitance,
leakage at most 5 pW and max_capacitance at least 20 fF per unit of drive. Bench: `tb_inv_2.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| energy per transition from VPWR + VPB (load C·V² included) | ≤ 13.24 fJ (the kit cell's) | 10.31 fJ (Y rise 22.20 / fall -1.58) | 11.42 fJ (Y rise 24.27 / fall -1.44) |
| tpd, mean of the 50 % delays | ≤ 43.5 ps (1.5 × the kit cell's 29.0) | 36.1 ps (fall 21.6 / rise 50.6) | 40.6 ps (fall 24.7 / rise 56.4) |
| output transition 20–80 %, slowest edge | ≤ 120 ps | 54.0 ps (rise 54.0 / fall 17.8) | 60.4 ps (rise 60.4 / fall 21.1) |
| input capacitance (charge through the input source / 1.8 V) | ≤ A 4.46 fF (the kit cell's Liberty) | A 2.45 fF | A 3.07 fF |
| leakage power, mean over the input states | ≤ 10 pW | 1.50 pW | 2.61 pW |
| max_capacitance (Liberty): the load at which the output transition reaches max_transition 0.5 ns at 0.5 ns input slew | ≥ 40 fF | — | 50.1 fF |

## Views

- `inv_2.cdl` — schematic (hand written)
- `tb_inv_2.spice` — ngspice bench; run `cells/run_bench.sh cells/inv_2 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]`)
