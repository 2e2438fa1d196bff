# minirail__fill_1 — filler

| | |
|---|---|
| Function | none (physical only): continues the rails, n-well and implants across gaps in a row |
| Ports | VPWR, VGND, VPB, VNB |
| Size | 0.46 × 2.38 µm = 1 site, area 1.0948 µm² |
| Layers | li1, mcon, met1 (rails), nwell, nsdm, psdm, hvtp, areaid.standardc (no diff, no poly) |
| Wells/implants | nwell, psdm, hvtp from y = 1.10 to the top edge; nsdm below — as every logic cell, so abutment is clean |

## Views

- `fill_1.cdl` — `.subckt minirail__fill_1 VPWR VGND VPB VNB`, no devices.
- No bench (no devices).
- Liberty: area and pg_pins only, `dont_touch`/`dont_use` (char/).
