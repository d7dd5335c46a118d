* Wilson current-mirror up-shifter from VDDL to VDD, X = A
* MN1 pulls G low while A is low, so MP3 passes the current of the diode MP2 up into Q,
* and MP1 mirrors that current back onto G. Once A rises, MN2 pulls Q down, the mirrored
* current lifts G and turns MP3 off, so no branch holds a static current.

.SUBCKT chb_lsup_wcm_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=2.85u l=300.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN1 G AN VSS VSS sg13_lv_nmos m=1 w=900.00n l=300.00n ng=1
MP1 G S VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP2 S S VDD VDD sg13_lv_pmos m=1 w=1.50u l=130.00n ng=1
MP3 Q G S VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN2 Q A VSS VSS sg13_lv_nmos m=1 w=900.00n l=500.00n ng=1
MPO X Q VDD VDD sg13_lv_pmos m=1 w=600.00n l=300.00n ng=1
MNO X Q VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
