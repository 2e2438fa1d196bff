# minirail__inv_1 — inverter, drive 1

| | |
|---|---|
| Function | `Y = !A` |
| Supplies | VPWR = 1.8 V, VGND = 0 V |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1) |
| Size | 1.38 × 2.38 µm = 3 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 3.2844 µm² |
| Devices | XMN nfet_01v8 W 0.36 / L 0.15, which the kit names `sky130_fd_pr__special_nfet_01v8` below 0.42 µm (model card and LVS class) (ndiff at y = 0.235); XMP `sky130_fd_pr__pfet_01v8_hvt` W 0.55 / L 0.15 (pdiff hangs from y = 2.145). Small on purpose: low switched and gate C. The 0.36 µm nfet is legal inside areaid.standardc. |
| Layers | diff, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc, areaid.standardc |
| Wells/implants | nwell, psdm and hvtp from y = 1.10 to the top edge; nsdm from the bottom edge to y = 1.10 (template.txt) |
| Pins | A (input), Y (output) on li1, each holding a 0.17 µm access square on an li1 track crossing (x = 0.23 + n·0.46, y = 0.17 + n·0.34); VPWR (top) and VGND (bottom) met1 rails 0.48 µm on the row edges over 0.17 µm li1 rails, mcon every 0.46 µm at x = 0.23 + n·0.46 |
| Port order (CDL) | `A Y VPWR VGND VPB VNB` — benches bind extracted netlists by name |

## Targets (tt, 25 °C, 1.8 V) and pre-layout result (hand CDL)

| quantity | condition | target | pre-layout |
|---|---|---|---|
| tpd = (tphl + tplh)/2 | 20 ps input edges (0–100 %), 5 fF | ≤ 70 ps | 56.2 ps (35.4 / 76.9) |
| output transition 20–80 % | same | ≤ 120 ps | rise 91.3 ps, fall 35.5 ps |
| energy per transition from VPWR+VPB | same, avg of rise + fall | ≤ 11 fJ | 9.23 fJ (19.35 / −0.89) |
| input capacitance | charge through the input source / 1.8 V | ≤ 1.5 fF | 1.21 fF |
| leakage power | average of A = 0 / A = 1 | ≤ 5 pW | 0.89 pW (0.094 / 1.68) |

After layout (Magic-extracted C netlist of the generated cell, `make test`): tpd 62.1 ps
(39.1 / 85.2), energy 10.3 fJ per transition — both inside the targets.

## Views

- `inv_1.cdl` — schematic (hand written)
- `tb_inv_1.spice` — ngspice bench; run `cells/run_bench.sh cells/inv_1 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh RUN_DIR [NETLIST_PATTERN]`)
