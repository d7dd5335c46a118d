* Known static load, input capacitance and switched internal capacitance.
* The switches' 10k give edges of about 1 ns, as slow as a real cell's, which the
* bench's time step resolves.
* Static power 0.4^2 / 2G + 1.2^2 / 1G = 1520 pW; energy per transition (100f + 10f) 1.2^2 / 2.
.subckt chb_model_switch A X VDDL VDD VSS
RDIV1 VDDL H 1G
RDIV2 H VSS 1G
RLEAK VDD VSS 1G
CIN A VSS 5f
S1 VDD X A H sw_on
S2 X VSS H A sw_on
S3 VDD I A H sw_on
S4 I VSS H A sw_on
CINT I VSS 10f
.model sw_on sw vt=0 vh=0 ron=10k roff=1e15
.ends
