* A six-device DCVS up-shifter for the sizing runs' tests: X = A, with no output stage.
.SUBCKT chb_model_shift A X VDDL VDD VSS
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=1.14u l=180.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 NB A VSS VSS sg13_lv_nmos m=1 w=1.80u l=200.00n ng=1
MN2 X AN VSS VSS sg13_lv_nmos m=1 w=3.60u l=200.00n ng=1
MP1 NB X VDD VDD sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
MP2 X NB VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
.ENDS
