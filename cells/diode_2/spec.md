# minirail__diode_2 — antenna diode

| | |
|---|---|
| Function | none: a diode from the pin DIODE to the p-well, which the router puts on a net whose wires would charge the gates they reach past the antenna ratio (as the kit's `sky130_fd_sc_hd__diode_2`). It is no logic: the platform lists it in `DONT_USE_CELLS`, and only `repair_antennas` places it |
| Supplies | VPWR = 1.8 V, VGND = 0 V (the rails only run through) |
| Bodies | VPB (n-well, tied to VPWR by tap_1), VNB (p-substrate, tied to VGND by tap_1): the diode's anode |
| Size | 0.92 × 2.38 µm = 2 sites (`minirail_site` 0.46 µm, row 2.38 µm), area 2.1896 µm² (sky130_fd_sc_hd__diode_2: 2.5024 µm²) |
| Device | D0 `sky130_fd_pr__diode_pw2nd_05v5` (n+ diffusion in the p-well), anode VNB, cathode DIODE, area 0.34125 µm², perimeter 2.35 µm: one diffusion 0.65 × 0.525 µm, as tall as the nfet zone allows (from ndiff_bottom, y = 0.235, to difftap.9 below the n-well, y = 0.76) and as wide as the CDL's area asks; the cell keeps difftap.3 / 2 = 0.135 µm clear on each side, so 0.65 + 0.27 = 0.92 µm, two sites |
| Layers | diff under areaid.diode (81/23) and nsdm: Magic's `ndiode`, which it extracts as the kit's diode; licon, li1, mcon, met1, nwell, psdm, hvtp, areaid.standardc of the row template |
| Contacts | two licons along the bottom of the diffusion (licon.5c below it, licon.5a at its ends), under one li1 plate |
| Pins | DIODE (input) on li1: a plate 0.73 × 1.87 µm (x 0.095–0.825, y 0.255–2.125, li.3 clear of both rails) over the contacts, holding ten 0.17 µm access squares on li1 track crossings (x = 0.23, 0.69; y = 0.51 … 1.87); VPWR (top) and VGND (bottom) met1 rails 0.48 µm over 0.17 µm li1 rails. LEF: `CLASS CORE ANTENNACELL`, `ANTENNADIFFAREA 0.34125` on DIODE (the kit gives 0.4347 for its diode_2) |
| Port order (CDL) | `DIODE VPWR VGND VPB VNB` — benches bind extracted netlists by name |
| Timing arcs | none. The Liberty has the pin's capacitance and the leakage per pin state (char/antenna.py, on the extracted cell); the Verilog model is the input port alone |

The CDL states the diode as CDL does, `D0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.34125 pj=2.35`,
in µm² and µm like the transistors' w= and l=; the generator draws it from those two figures (the area
fixes the width at the zone's height, the perimeter must agree). The kit's diodes are model subcircuits
and Magic extracts ours as `X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.35e+06 area=3.4125e+11`
(its tech file's units, × 1e6 and × 1e12, the form of the kit's own diode_2 SPICE); `signoff/diode_cards.py`
writes the D line in that form for Netgen, and both forms in µm for ngspice (`char/spicebind.py`).

## Targets and results (tt, 25 °C, 1.8 V)

A diode has no delay or switching energy; what it must do is clamp its net below VGND when charge
arrives there, load the net little, and leak little. Bench: `tb_diode_2.spice`.

| quantity | target | pre-layout (hand CDL) | after layout (Magic extraction, C) |
|---|---|---|---|
| pin capacitance, 0 → 1.8 V ramp of 100 ps (charge through the source / 1.8 V) | ≤ 0.878 fF (the kit's diode_2 in its Liberty) | 0.420 fF | 0.819 fF (the li1 plate and the rails over it add 0.40 fF) |
| reverse current at 1.8 V | ≤ 1 pA | 1.24 fA | 1.24 fA |
| forward drop, 10 µA out of DIODE | −0.4 … −1.0 V | −0.758 V | −0.758 V |
| forward drop, 100 µA out of DIODE | (a repair's charge current) | −0.834 V | −0.834 V |
| leakage power (Liberty): VPWR + VPB current × 1.8 V, plus the pin's current × its voltage | ≤ 5 pW | — | 0 with DIODE = 0, 2.23 fW with DIODE = 1 |

## Views

- `diode_2.cdl` — schematic (hand written)
- `tb_diode_2.spice` — ngspice bench; run `cells/run_bench.sh cells/diode_2 NETLIST RUN_DIR`
- Liberty / Verilog / datasheet: `char/` (`char/run_char.sh`; `char/antenna.py` measures an antenna cell)
