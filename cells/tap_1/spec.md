# minirail__tap_1 — well and substrate tap

| | |
|---|---|
| Function | none (physical only): ties the n-well to VPWR through an ntap and the p-substrate to VGND through a ptap |
| Ports | VPWR, VGND (the wells are tied inside, so VPB/VNB are not ports) |
| Size | 0.46 × 2.38 µm = 1 site, area 1.0948 µm² |
| Taps (template.txt) | ptap diff x 0.145–0.315, y 0.135–0.595 under a psdm island to y = 0.72; ntap diff x 0.145–0.315, y 1.605–2.245 under an nsdm island from y = 1.48; nwell from y = 1.10 to the top edge |
| Layers | diff (tap), licon, li1, mcon, met1, nwell, nsdm, psdm, areaid.standardc |
| Placement | at most `tap_pitch_max` = 27.6 µm apart in every row, so no diffusion is farther than 15 µm from a tap (LU.2/LU.3) |

## Views

- `tap_1.cdl` — `.subckt minirail__tap_1 VPWR VGND`, no devices.
- No bench: nothing switches, and the tap's well diodes only matter in the
  context of an extracted row.
- Liberty: area and pg_pins only, `dont_touch`/`dont_use` (char/).
