* chb_lsup_dcvs_1 as first sized, every gate at 0.13 um, for the comparison of the shifter bench with an independent deck

.SUBCKT chb_lsup_dcvs_1 A X VDDL VDD VSS
XMPI AN A VDDL VDDL sg13_lv_pmos m=1 w=2.85u l=130.00n ng=1
XMNI AN A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
XMN1 NB A VSS VSS sg13_lv_nmos m=1 w=3.60u l=130.00n ng=1
XMN2 N AN VSS VSS sg13_lv_nmos m=1 w=4.50u l=130.00n ng=1
XMP1 NB N VDD VDD sg13_lv_pmos m=1 w=150.00n l=2.00u ng=1
XMP2 N NB VDD VDD sg13_lv_pmos m=1 w=150.00n l=2.00u ng=1
XMPO X NB VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XMNO X NB VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
.ENDS
