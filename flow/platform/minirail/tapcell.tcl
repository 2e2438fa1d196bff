# Well taps: minirail__tap_1.
# Measured in this OpenROAD (26Q2) with flow/signoff/tap_distance.tcl: `tapcell -distance d`
# places a checkerboard. Inner rows get one tap every 2*d, even rows starting d from the row
# start and odd rows starting 2*d from it. The first and last rows (and rows next to blockages)
# get one every d. So -distance 13.8 (pitch 27.6 = template tap_pitch_max) leaves the start of
# every odd row 27.6 um from its first tap, and the end of a row up to about 2*d from its last tap.
# To keep every cell within 13.8 um of a tap in its own row we need 2*d <= 13.8, so d = 6.9
# (MINIRAIL_TAP_DISTANCE). Within a row the tap pitch is then 13.8 um, and 6.9 um in the edge rows.
tapcell \
  -distance $::env(MINIRAIL_TAP_DISTANCE) \
  -tapcell_master "$::env(TAP_CELL_NAME)"
