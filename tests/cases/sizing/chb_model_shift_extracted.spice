* The model shifter as an extraction would give it, with 2 fF of wiring on NB and 1 fF on AN.
.SUBCKT chb_model_shift A X VDDL VDD VSS
XMPI AN A VDDL VDDL sg13_lv_pmos w=570n l=180n m=2 ng=1
XMNI AN A VSS VSS sg13_lv_nmos w=300n l=130n m=1 ng=1
XMN1 NB A VSS VSS sg13_lv_nmos w=900n l=200n m=2 ng=1
XMN2 X AN VSS VSS sg13_lv_nmos w=900n l=200n m=4 ng=1
XMP1 NB X VDD VDD sg13_lv_pmos w=150n l=1000n m=1 ng=1
XMP2 X NB VDD VDD sg13_lv_pmos w=150n l=500n m=1 ng=1
C0 NB VSS 2e-15
C1 AN VSS 1e-15
.ENDS
