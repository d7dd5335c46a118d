# A corner without the VDDL parameter that every shifter point needs.

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25
params = {freq_hz = 1.0e+07}

[[spec]]
name = "test_cell_delay"
figure = "test_cell.tpd_ns"
max = 25
