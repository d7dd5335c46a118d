# VDDL inputs on the shifters' edge, core outputs on the other.
set_io_pin_constraint -pin_names {a[0] a[1] a[2] a[3]} -region left:*
set_io_pin_constraint -pin_names {q[0] q[1] q[2] q[3]} -region right:*
set_io_pin_constraint -pin_names {gate} -region top:*
