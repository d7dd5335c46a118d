# A specification cut off in the middle of a row.

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25
params = {vddl = 0.40, freq_hz =
