* Leakage-stacked up-shifter with input hysteresis from VDDL to VDD, X = A
* After the lead paper, Section 3: a cross-coupled PMOS pull-up, two stacks of three NMOS that
* shut off leakage, and the hysteresis pair MP4 and MN4. The paper's figure is lost, so the
* connections that its prose leaves open are chosen here, each with its reason.
*
* Input stage. MPI and MNI make AN on VDDL, where a plain VDDL inverter gives no hysteresis.
* MP4 and MN4 are the hysteresis devices: MP4 (gate A) adds a pull-up branch to AN through the
* switch MPS while X is low, which raises the rising threshold, and MN4 (gate A) adds a
* pull-down branch through the switch MNS while X is high, which lowers the falling one. Their
* widths set the hysteresis, so the switches take the output and the widths stay in MP4 and MN4.
*
* Pull-down. MN1 to MN3 (gate A) pull N1 down and MN5 to MN7 (gate AN) pull N2 down. MP3 and
* MP7 lift the middle of whichever stack is off to VDDL, so that its upper device sees a
* negative gate to source voltage and leaks far less. The paper names MP3 without its node;
* MP7 is ours.
*
* Pull-up. The cross-coupled MP1 and MP2 feed N1 and N2 through the diode-connected MP5 and
* MP6, which the paper places on the output side. A stack that pulls its node down meets only
* its diode's current, and once the node falls the other side's PMOS turns on and its diode's
* feed turns this side's PMOS off. The paper's contention at ss, -40 C and VDD 1.32 V, a
* subthreshold stack against a PMOS with full gate drive, does not arise.
*
* Output. MPO takes Q1, which reaches the full VDD while A is low where N1 stops a diode drop
* below it, and MNO takes N1. MPO and MNO are ours.
*
* MN1 to MN3 are 2.49 um wide, so that each folds into three fingers on the 5 nm grid.

.SUBCKT chb_lsup_lk_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=4.50u l=300.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=300.00n ng=1
MP4 H A VDDL VDDL sg13_lv_pmos m=1 w=900.00n l=300.00n ng=1
MPS AN X H VDDL sg13_lv_pmos m=1 w=700.00n l=300.00n ng=1
MN4 L A VSS VSS sg13_lv_nmos m=1 w=2.40u l=300.00n ng=1
MNS AN X L VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 N1 A S1 VSS sg13_lv_nmos m=1 w=2.49u l=500.00n ng=1
MN2 S1 A S2 VSS sg13_lv_nmos m=1 w=2.49u l=500.00n ng=1
MN3 S2 A VSS VSS sg13_lv_nmos m=1 w=2.49u l=500.00n ng=1
MP3 S1 X AN VDDL sg13_lv_pmos m=1 w=150.00n l=300.00n ng=1
MN5 N2 AN S5 VSS sg13_lv_nmos m=1 w=900.00n l=300.00n ng=1
MN6 S5 AN S6 VSS sg13_lv_nmos m=1 w=900.00n l=300.00n ng=1
MN7 S6 AN VSS VSS sg13_lv_nmos m=1 w=900.00n l=300.00n ng=1
MP7 S5 N1 VDDL VDDL sg13_lv_pmos m=1 w=150.00n l=300.00n ng=1
MP1 Q1 N2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=200.00n ng=1
MP5 N1 N1 Q1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2 Q2 N1 VDD VDD sg13_lv_pmos m=1 w=900.00n l=200.00n ng=1
MP6 N2 N2 Q2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPO X Q1 VDD VDD sg13_lv_pmos m=1 w=2.00u l=200.00n ng=1
MNO X N1 VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
.ENDS
