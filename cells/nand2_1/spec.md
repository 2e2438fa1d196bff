# minirail__nand2_1 — 2-input NAND, drive 1

| | |
|---|---|
| Function | `Y = !(A & B)` |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 1.84 × 2.38 µm = 4 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 4.3792 µm² (sky130_fd_sc_hd__nand2_1: 3.754 µm²) |
| Devices | pull-down in series: XMN1 `sky130_fd_pr__nfet_01v8` W 0.52 gate A next to Y, XMN2 `sky130_fd_pr__nfet_01v8` W 0.52 gate B at VGND, joined by the internal net `sn` (0.52 µm is the widest single nfet finger the zone holds, 0.525); pull-up in parallel: XMP1 (A), XMP2 (B) `sky130_fd_pr__pfet_01v8_hvt` W 0.63, the widest pfet finger that leaves the poly-contact track free (0.55 gave a 130 ps rise transition at 5 fF after layout). All L 0.15, single fingers. |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A, B (inputs), Y (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A B Y VPWR VGND VPB VNB` — benches bind extracted netlists by name |
| Timing arcs | A → Y with B = 1, B → Y with A = 1 (the non-controlling value; the only side value that sensitizes each arc, so the Liberty needs no `when`), both negative_unate |

## Targets and results (tt, 25 °C, 1.8 V, 20 ps input edges 0–100 %, 5 fF load)

The library's targets, the same for every logic cell: energy at most the kit's cell of the same name,
tpd at most 1.5 × the kit cell's (both from the README's table: one bench, both cells Magic-extracted),
output transition at most 120 ps, input capacitance at most the kit cell's Liberty pin capacitance,
leakage at most 5 pW and max_capacitance at least 20 fF per unit of drive. Bench: `tb_nand2_1.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| energy per transition from VPWR + VPB (load C·V² included) | ≤ 12.88 fJ (the kit cell's) | 10.29 fJ | 11.51 fJ |
| tpd, mean of the 50 % delays | ≤ 88.8 ps (1.5 × the kit cell's 59.2) | 68.0 ps (A fall 49.4 / rise 80.3; B 52.8 / 89.4) | 75.6 ps (A fall 54.6 / rise 89.2; B 58.9 / 99.8) |
| output transition 20–80 %, slowest edge | ≤ 120 ps | 101.4 ps (rise A 92.7 / B 101.4; fall 53.5 / 53.5) | 113.4 ps (rise A 103.3 / B 113.4; fall 59.5 / 59.5) |
| input capacitance (charge through the input source / 1.8 V) | ≤ A 2.31 fF, B 2.32 fF (the kit cell's Liberty) | A 1.47 fF, B 1.45 fF | A 1.89 fF, B 1.81 fF |
| leakage power, mean over the input states | ≤ 5 pW | 1.38 pW | 1.34 pW |
| max_capacitance (Liberty): the load at which the output transition reaches max_transition 0.5 ns at 0.5 ns input slew | ≥ 20 fF | — | 28.0 fF |

## Views

- `nand2_1.cdl` — schematic (hand written)
- `tb_nand2_1.spice` — ngspice bench; run `cells/run_bench.sh cells/nand2_1 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]`)
