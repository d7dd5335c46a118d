* X is a fixed waveform that ignores A, made for the bench at 10 MHz and VDD = 1.2 V.
* X holds high until 177 ns, two ns after A's second fall begins, and is low at 225 ns,
* so the cell converts. Its first rise after A's second rise at 125 ns is a glitch at
* 180 ns, which puts tpd_lh at 54 ns, beyond half the 100 ns period.
.subckt chb_model_glitch A X VDDL VDD VSS
VX X VSS pwl(0 1.2 177n 1.2 177.1n 0 180n 0 180.1n 1.2 200n 1.2 200.1n 0)
RA A VSS 1G
RL VDDL VSS 1G
RH VDD VSS 1G
.ends
