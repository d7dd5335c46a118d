* chb_model_rc with 2 fF from A to X. Over A's own ramp X has barely moved, so A sees about 7 fF,
* while X's later swing of 1.2 V pushes another 2.4 fC through it, which the input's figure leaves out.
.subckt chb_model_rc_miller A X VDDL VDD VSS
RDIV1 VDDL H 1G
RDIV2 H VSS 1G
RLEAK VDD VSS 1G
CIN A VSS 5f
CM A X 2f
S1 VDD X A H sw_up
S2 X VSS H A sw_down
.model sw_up sw vt=0 vh=0 ron=10k roff=1e15
.model sw_down sw vt=0 vh=0 ron=5k roff=1e15
.ends
