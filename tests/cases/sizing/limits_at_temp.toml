# A row that moves the temperature, which a sizing point cannot.

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25
params = {vddl = 0.40, freq_hz = 1.0e+07}

[[spec]]
name = "test_cell_delay_hot"
figure = "test_cell.tpd_ns"
max = 25
at = {temp = 125}
