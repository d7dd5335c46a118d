* A subcircuit that never ends
.SUBCKT test_bad A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
