# Generator input of the test inverter
width_sites = 3
seed = 1
rlimit = 20000000
pins = ["A", "Y"]

[rows]
lower = ["MN"]
vddh = ["MP"]
