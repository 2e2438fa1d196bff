# GAPS: figures not yet met

One list; CI prints it. No release is cut while it holds a row.

| figure | target | now |
|---|---|---|
| energy per transition of the level shifters and isolation cells | below the kit's sky130_fd_sc_hd lpflow cells | no level shifter or isolation cell exists yet (only inv_1, tap_1, fill_1) |
