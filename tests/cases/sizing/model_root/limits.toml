# One typical corner and one delay row for the model shifter.

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25
params = {vddl = 0.40, freq_hz = 1.0e+07}

[[spec]]
name = "chb_model_shift_delay"
figure = "chb_model_shift.tpd_ns"
max = 100
