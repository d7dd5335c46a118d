* Known static load, input capacitance and switched internal capacitance.
* The switches' 100 ohm give edges of about 11 ps, far faster than any shifter's,
* which the bench's 25 ps step does not resolve.
* Static power 0.4^2 / 2G + 1.2^2 / 1G = 1520 pW; energy per transition (100f + 10f) 1.2^2 / 2.
.subckt chb_model_switch_fast A X VDDL VDD VSS
RDIV1 VDDL H 1G
RDIV2 H VSS 1G
RLEAK VDD VSS 1G
CIN A VSS 5f
S1 VDD X A H sw_on
S2 X VSS H A sw_on
S3 VDD I A H sw_on
S4 I VSS H A sw_on
CINT I VSS 10f
.model sw_on sw vt=0 vh=0 ron=100 roff=1e15
.ends
