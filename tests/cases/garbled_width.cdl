* A width with an unknown unit
.SUBCKT test_bad A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=0.74q l=130.00n ng=1
.ENDS
