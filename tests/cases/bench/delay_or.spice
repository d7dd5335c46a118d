* X rises 2 ns and falls 5 ns after A crosses half of VDDL.
.subckt chb_model_delay_or A X VDDL VDD VSS
BU U VSS V = V(VDD) * 0.5 * (1 + tanh(200 * (V(A) - V(VDDL) / 2) / V(VDDL)))
T1 U VSS D1 VSS Z0=50 TD=5n
R1 D1 VSS 50
T2 U VSS D2 VSS Z0=50 TD=2n
R2 D2 VSS 50
BX X VSS V = V(VDD) * (1 - (1 - V(D1) / V(VDD)) * (1 - V(D2) / V(VDD)))
.ends
