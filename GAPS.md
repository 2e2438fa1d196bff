# GAPS: figures not yet met

One list; CI prints it. No release is cut while it holds a row.

| figure | target | now |
|---|---|---|
| energy per transition of the level shifters and isolation cells | below the kit's sky130_fd_sc_hd lpflow cells | no level shifter or isolation cell exists yet |
| nor2_1 output rise transition at 5 fF, and its max_capacitance | ≤ 120 ps, ≥ 20 fF (the library's targets, cells/nor2_1/spec.md) | 209 ps, 13.5 fF after layout: its series pfets need two fingers each, which waits for split-gate columns |
