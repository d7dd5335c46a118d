# Generator input of the test NAND
width_sites = 5
seed = 1
rlimit = 40000000
pins = ["A", "B", "Y"]

[rows]
lower = ["MNB", "MNA"]
vddh = ["MPB", "-MPA"]
