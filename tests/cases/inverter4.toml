# Generator input of the test four-finger inverter
width_sites = 6
seed = 1
rlimit = 40000000
pins = ["A", "Y"]

[rows]
lower = ["MN"]
vddh = ["MP"]
