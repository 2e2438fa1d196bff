# minirail__inv_1 — inverter, drive 1

| | |
|---|---|
| Function | `Y = !A` |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 1.38 × 2.38 µm = 3 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 3.2844 µm² (sky130_fd_sc_hd__inv_1: 3.754 µm²) |
| Devices | XMN nfet_01v8 W 0.36 / L 0.15, which the kit names `sky130_fd_pr__special_nfet_01v8` below 0.42 µm (model card and LVS class) (ndiff at y = 0.235); XMP `sky130_fd_pr__pfet_01v8_hvt` W 0.55 / L 0.15 (pdiff hangs from y = 2.145). Small on purpose: low switched and gate C. The 0.36 µm nfet is legal inside areaid.standardc. |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A (input), Y (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A Y VPWR VGND VPB VNB` — benches bind extracted netlists by name |

## Targets and results (tt, 25 °C, 1.8 V, 20 ps input edges 0–100 %, 5 fF load)

The library's targets, the same for every logic cell: energy at most the kit's cell of the same name,
tpd at most 1.5 × the kit cell's (both from the README's table: one bench, both cells Magic-extracted),
output transition at most 120 ps, input capacitance at most the kit cell's Liberty pin capacitance,
leakage at most 5 pW and max_capacitance at least 20 fF per unit of drive. Bench: `tb_inv_1.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| energy per transition from VPWR + VPB (load C·V² included) | ≤ 11.49 fJ (the kit cell's) | 9.20 fJ (Y rise 19.16 / fall -0.76) | 10.17 fJ (Y rise 20.66 / fall -0.32) |
| tpd, mean of the 50 % delays | ≤ 67.3 ps (1.5 × the kit cell's 44.9) | 60.1 ps (fall 35.3 / rise 84.9) | 66.1 ps (fall 38.6 / rise 93.5) |
| output transition 20–80 %, slowest edge | ≤ 120 ps | 102.7 ps (rise 102.7 / fall 35.5) | 113.1 ps (rise 113.1 / fall 39.1) |
| input capacitance (charge through the input source / 1.8 V) | ≤ A 2.30 fF (the kit cell's Liberty) | A 1.15 fF | A 1.51 fF |
| leakage power, mean over the input states | ≤ 5 pW | 1.33 pW | 1.31 pW |
| max_capacitance (Liberty): the load at which the output transition reaches max_transition 0.5 ns at 0.5 ns input slew | ≥ 20 fF | — | 24.8 fF |

## Views

- `inv_1.cdl` — schematic (hand written)
- `tb_inv_1.spice` — ngspice bench; run `cells/run_bench.sh cells/inv_1 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN]`)
