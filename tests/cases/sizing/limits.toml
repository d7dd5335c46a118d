# Hand-made specification for the sizing summary's tests.

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25
params = {vddl = 0.40, freq_hz = 1.0e+07}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
params = {vddl = 0.36, freq_hz = 1.0e+07}

[[spec]]
name = "test_cell_delay"
figure = "test_cell.tpd_ns"
max = 25
corners = ["typ", "slow"]

[[spec]]
name = "test_cell_delay_vdd_max"
figure = "test_cell.tpd_ns"
max = 25
corners = ["slow"]
at = {vdd = 1.32}

[[spec]]
name = "test_cell_static"
figure = "test_cell.static_power_pw"
max = 1000
corners = ["typ"]

[[spec]]
name = "test_cell_cap"
figure = "test_cell.cap_a_ff"
min = 0.5
corners = ["typ", "slow"]

[[spec]]
name = "test_cell_delay_goal"
figure = "test_cell.tpd_ns"
max = 5
corners = ["typ"]
stretch = true

[[spec]]
name = "other_cell_delay"
figure = "other_cell.tpd_ns"
max = 1
