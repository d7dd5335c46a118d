* The inverting twin of chb_model_rc: X rises through 10k when A falls and falls through 5k when A rises.
* Into 0.1 pF: delay 0.6931 ns rising and 0.3466 ns falling, slew 1.3863 and 0.6931 ns.
* The rising edge of X takes 10 fF inside to VDD as well, through 100k, 14.4 fJ at 1.2 V.
.subckt chb_model_rc_inverting A X VDDL VDD VSS
RDIV1 VDDL H 1G
RDIV2 H VSS 1G
RLEAK VDD VSS 1G
CIN A VSS 5f
S1 VDD X H A sw_up
S2 X VSS A H sw_down
S3 VDD I H A sw_inside
S4 I VSS A H sw_inside
CINT I VSS 10f
.model sw_up sw vt=0 vh=0 ron=10k roff=1e15
.model sw_down sw vt=0 vh=0 ron=5k roff=1e15
.model sw_inside sw vt=0 vh=0 ron=100k roff=1e15
.ends
