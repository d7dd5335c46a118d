# Generator input of the test inverter
width_sites = 6
seed = 1
rlimit = 20000000
pins = ["A", "Y"]

[rows]
lower_right = ["MN"]
vddh = ["MP"]
