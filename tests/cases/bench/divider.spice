* X is three quarters of VDD whatever A and VDDL do.
.subckt chb_model_divider A X VDDL VDD VSS
R1 VDD X 1MEG
R2 X VSS 3MEG
CIN A VSS 1f
.ends
