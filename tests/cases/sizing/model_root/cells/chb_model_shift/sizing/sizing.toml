# Sizing runs of the model shifter in the sizing tests.

limits = "limits.toml"

[wiring_ff]
NB = 1.0

[placement.rows]
island = ["MPI"]
upper = ["MNI", "MN1"]
lower_right = ["MN2"]
vddh = ["MP1", "MP2"]
