# The minirail row template (sky130A)

Fixed in milestone 1 and never changed afterwards: every cell, the OpenROAD platform and the
tests read `template.txt`. All numbers are um on the 0.005 um grid; rule ids refer to `rules.csv`.

| value | number | why |
|---|---|---|
| row height | 2.38 | 7 pitches of 0.34: seven horizontal li1/met1 tracks per row, so rows flip and stack on one track grid (tracks at 0.17 + 0.34 k). |
| site | 0.46, SITE `minirail_site` | the li1 vertical track pitch of sky130 routing (li1/met2 x pitch 0.46), so every cell edge and pin track lines up with the router's grid. |
| double-height site | 0.46 x 4.76, SITE `minirail_dbl_site` | level shifters: two rows, VGND on both outer rails, VPWR in the middle. |
| met1 rails | 0.48 wide, centred on y = 0 (VGND) and 2.38 (VPWR) | wide enough for followpin straps and EM; half of each rail lies in each of two abutting rows. |
| li1 rails | 0.17 wide, same centres | li.1 minimum; the li1 straps of the cells land on them. |
| rail mcon | 0.17 squares at x = 0.23 + 0.46 k | ct.1; one per site, 0.29 apart across any abutment (ct.2 0.19). |
| li1 pin tracks | x 0.23 + 0.46 k, y 0.17 + 0.34 k | a pin must hold a 0.17 um access square centred on a crossing, where the router drops an mcon. |
| met1/met2 tracks | met1 0.34/0.17 both ways; met2 x 0.46/0.23, y 0.34/0.17 | follow the li1 grid so vias stack on pin access points. |
| nwell, implant and hvtp edge | 1.10 above VGND | nfet zone 0.235..0.76 (difftap.9 keeps n+ diff 0.34 below the well), pfet zone 1.28..2.145 (difftap.8 0.18 inside it); the largest single fingers are n 0.525 and p 0.865. nsdm below, psdm above, each at least 0.38 (nsdm.2, psdm.2). |
| nwell overhang | 0.19 past both sides and the VPWR edge | a lone cell's ntap or pdiff is still enclosed by 0.18 (difftap.10, difftap.8); neighbours' wells overlap it. |
| ndiff bottom / pdiff top | 0.235 / 2.145 | gate endcap poly.8 (0.13) plus half of poly.2 (0.105) from the row edge, so flipped rows abut. |
| device sizes | nfet >= 0.36, pfet_01v8_hvt >= 0.42, L = 0.15 | small for energy; 0.36 nfets are legal only under areaid.standardc (difftap.2), where the kit calls them special_nfet_01v8. |
| tap cell | 1 site; ptap 0.135..0.595, ntap 1.605..2.245, x 0.145..0.315 | licon.7 ends, psd.10b/nsd.10b area, difftap.11 to the well; each tap sits in its own implant island with 0.38 necks (psdm 0..0.72, nsdm 0.72..1.10, psdm 1.10..1.48, nsdm 1.48..2.38) so neighbours' implants meet it edge to edge. |
| tap pitch | at most 27.6 um along a row | LU.2 / LU.3: no diffusion farther than 15 um from a tap; 13.8 um leaves margin. Confirmed by Magic's drc(full) on the routed block. |
| VDDL | met2 pin 0.28 wide on its own horizontal track, y = 1.19 in the double-height cell | a low supply never shares a row rail; 1.19 lies on the met2 y track grid. |

Read from these numbers (not a new value): a poly contact needs a li1 track in the channel with
licon.14 (0.19) to the ndiff and licon.9 + psd.5a (0.235) to the pdiff; only y = 1.19 qualifies,
and it leaves pfet fingers up to 0.635 um (n up to 0.68, so the n zone's 0.525 decides). The
generator folds wider devices into equal fingers that fit both (`src/model/fingers.rs`).
A split gate (an nfet and a pfet of different gate nets in one column) stacks two poly contacts
in the channel, off the tracks: licon.14 above the ndiff, licon.9 + psd.5a below the pdiff, the
pads licon.8 beyond their contacts and poly.2 apart. That leaves room while the cell's widest n
and p fingers add up to at most 0.835 um (0.36 + 0.42 fits, 0.42 + 0.42 does not;
`Dist::split_room`).

A double-height cell with a second supply (a level shifter's VDDL; `src/model/wells.rs`) reads
these numbers too, no value changed: its upper row is the lower row flipped onto the middle VPWR
rail; the second supply's n-well keeps nwell.2a (1.27) from the VPWR well and from a neighbour's well,
which reaches `nwell_overhang` (0.19) past the cell side, so it starts at least 1.46 in from the cell
edge; its ntap is the tap cell's ntap (`tap_ntap_y0/y1`, `tap_diff_x0/x1` widths, the nsdm island of
`tap_nsdm_island_y0`) mirrored into the upper row, at 2.515..3.155; the supply's met2 pin is the
`vddl_met2_track_y` track, reached from the tap through li1 in the lower row's channel (nothing of it
crosses a rail band, where the power grid's via stacks land). Such a cell also taps its own VPWR well
with the same mirrored ntap in its last site, because the second well cuts its VPWR well off from the
left neighbour's.

Cell edges: every cell keeps half of each spacing rule inside its boundary (difftap.3, poly.2,
li.3, npc.2), so any two cells abut in any orientation (N, FN, FS, S). The generator enforces
these as constraints tagged with their rule ids; `minirail` checks the template against the rule
table before it builds anything.
