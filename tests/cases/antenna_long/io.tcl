# a on the left edge, b and y on the right edge: a's wire crosses the core to the gate
set_io_pin_constraint -pin_names {a} -region left:*
set_io_pin_constraint -pin_names {b y} -region right:*
