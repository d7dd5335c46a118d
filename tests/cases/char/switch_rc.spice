* X follows A through ideal switches of 10k up and 5k down, which flip where A crosses half of VDDL.
* Into 0.1 pF: delay 0.6931 ns rising and 0.3466 ns falling, slew (ln 4) RC, 1.3863 and 0.6931 ns.
* The rising edge takes 10 fF inside to VDD as well, through 100k so that it settles in about 1 ns
* as a real node does, 14.4 fJ at 1.2 V, and the falling edge none.
* Static power 0.4^2 / 2G + 1.2^2 / 1G = 1520 pW, and A sees 5 fF.
.subckt chb_model_rc A X VDDL VDD VSS
RDIV1 VDDL H 1G
RDIV2 H VSS 1G
RLEAK VDD VSS 1G
CIN A VSS 5f
S1 VDD X A H sw_up
S2 X VSS H A sw_down
S3 VDD I A H sw_inside
S4 I VSS H A sw_inside
CINT I VSS 10f
.model sw_up sw vt=0 vh=0 ron=10k roff=1e15
.model sw_down sw vt=0 vh=0 ron=5k roff=1e15
.model sw_inside sw vt=0 vh=0 ron=100k roff=1e15
.ends
