* Cross-coupled up-shifter from VDDL to VDD, X = A

.SUBCKT chb_lsup_dcvs_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=2.85u l=180.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 NB A VSS VSS sg13_lv_nmos m=1 w=3.60u l=200.00n ng=1
MN2 N AN VSS VSS sg13_lv_nmos m=1 w=3.60u l=200.00n ng=1
MP1 NB N VDD VDD sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
MP2 N NB VDD VDD sg13_lv_pmos m=1 w=150.00n l=2.00u ng=1
MPO X NB VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MNO X NB VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
.ENDS
