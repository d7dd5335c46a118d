# chb_lsup_lk_1 sizing

## Design

chb_lsup_lk_1 is the up-shifter of the lead paper, *Design of High-Performance, Ultra-Low Power Level Shifter for Digital CMOS Circuits*, Section 3, re-sized for the kit's thin-oxide devices. Its schematic, `../chb_lsup_lk_1.cdl`, keeps the paper's device names and states each connection that the paper's prose leaves open. A Schmitt inverter on VDDL (MPI, MNI with the hysteresis devices MP4 and MN4 and their switches MPS and MNS) makes AN. Two stacks of three NMOS, MN1 to MN3 on A and MN5 to MN7 on AN, pull the nodes N1 and N2 down. The cross-coupled MP1 and MP2 feed N1 and N2 through the diode-connected MP5 and MP6, and MP3 and MP7 lift the middle of whichever stack is off to VDDL. MPO and MNO drive X.

| port | direction | domain |
|---|---|---|
| A | input | VDDL |
| X | output | VDD |
| VDDL | supply | low supply, the Schmitt inverter's and MP3's and MP7's NWell island |
| VDD | supply | high supply (VDDH) |
| VSS | ground | |

| device | W (um) | L (um) | fingers | role |
|---|---|---|---|---|
| MPI | 4.50 | 0.30 | 9 of 0.50 | Schmitt inverter, pull-up |
| MNI | 0.30 | 0.30 | 1 | Schmitt inverter, pull-down |
| MP4 | 0.90 | 0.30 | 2 of 0.45 | hysteresis, pull-up branch on A |
| MPS | 0.70 | 0.30 | 2 of 0.35 | switch of MP4's branch, gate X |
| MN4 | 2.40 | 0.30 | 5 of 0.48 | hysteresis, pull-down branch on A |
| MNS | 0.30 | 0.13 | 1 | switch of MN4's branch, gate X |
| MN1, MN2, MN3 | 2.50 | 0.50 | 4 of 0.625 each | N1 stack, gate A |
| MN5, MN6, MN7 | 0.90 | 0.30 | 1 each | N2 stack, gate AN |
| MP3 | 0.15 | 0.30 | 1 | lifts the N1 stack's middle to AN, gate X |
| MP7 | 0.15 | 0.30 | 1 | lifts the N2 stack's middle to VDDL, gate N1 |
| MP1, MP2 | 1.00, 0.90 | 0.20 | 1 each | cross-coupled feed of N1 and N2 |
| MP5, MP6 | 0.50, 0.30 | 0.13 | 1 each | diodes from Q1 to N1 and Q2 to N2 |
| MPO | 2.00 | 0.20 | 2 of 1.00 | output pull-up, gate Q1 |
| MNO | 0.90 | 0.13 | 1 | output pull-down, gate N1 |

## Why this circuit

A cross-coupled pull-up with full gate drive holds a node against its stack. At ss and -40 C with VDD at 1.32 V and VDDL at 0.36 V the stack runs in subthreshold, and we found no size of a plain cross-coupled pair with stacks of three that converted there while it still pulled X low at ss and 125 C. Stacks of three 6 um by 1 um NMOS with 0.15 by 8 um PMOS converted cold at VDD 1.32 V but left X at 0.50 V at the slow-hot corner. Feeding each node through a diode changes the fight: a stack that pulls its node down meets only that diode's current, and the other side's PMOS, turned on by the falling node, then turns this side's feed off. The paper places MP5 and MP6 on the output side and says they imitate a voltage swing, which a diode's drop fits. N1 stops a diode drop under VDD, so MPO takes Q1, which reaches the full VDD while A is low.

The hysteresis sits in the Schmitt inverter on VDDL, where both thresholds come from the same subthreshold comparison, so that it scales with the slope factor alone over temperature. MP4 and MN4 set its width and the switches MPS and MNS, on X, only take their branches in and out. In an earlier version of this circuit the devices on X were the ones named MP4 and MN4, and doubling either moved the hysteresis by under 1.2 mV, while doubling the device on A moved it by 14 to 21 mV. The paper's MP4 and MN4 are the devices that set the hysteresis, so they take those names here.

MP3 and MP7 cut the leakage of the stack that is off: the upper device of that stack then sees a negative gate to source voltage. Without them the static power at typ was 399 pW on an earlier size.

## Bench

`python3 -m benches.sizing chb_lsup_lk_1` runs the shifter bench (`benches/shifter.py`) on the CDL at every point that the cell's specification names, with each device folded into fingers as the generator folds it, in the rows that `sizing.toml` states until the cell has a generator input, and with `pre_layout=0` as in an extracted netlist. Each inner net carries 4 fF of wiring, an estimate until the cell is drawn and extracted. The hysteresis row asks for the input thresholds, so the bench adds them: a triangle on A to VDDL and back whose slopes last 51200 periods of the corner's event rate, 5.12 ms at the warm corners and 0.512 s at the cold one. `tolerance` runs the thresholds with MP4's and MN4's W at both ends of their 20 % tolerance, each keeping the finger count that the generator input states, and `power_up` holds VDDL and A at 0 V while VDD ramps, at the five MOS corners.

## Results of the chosen size

| figure | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C | slow-hot, VDD 1.32 V | slow-cold, VDD 1.32 V | limit |
|---|---|---|---|---|---|---|
| tpd_lh | 10.20 ns | 17.65 ns | 241.8 ns | 16.01 ns | 230.6 ns | |
| tpd_hl | 12.36 ns | 16.17 ns | 443.4 ns | 14.97 ns | 432.5 ns | |
| tpd | 12.36 ns | 17.65 ns | 443.4 ns | 16.01 ns | 432.5 ns | 25 ns warm, 2500 ns cold, goals 5 ns at typ and 100 ns cold |
| static power, mean | 146.4 pW | 1409 pW | 6.8 pW | 1763 pW | 23.3 pW | 1000 pW at typ, goal 220 pW |
| vddl_min | 318.8 mV | 274.2 mV | 291.1 mV | 270.7 mV | 288.8 mV | 400 mV at typ, 360 mV at each slow point, goal 300 mV at typ |
| internal energy | 36.9 fJ | 31.5 fJ | 38.4 fJ | 45.1 fJ | 54.7 fJ | goal 30 fJ at typ |
| vth_rise | 207.2 mV | 207.0 mV | 196.5 mV | 207.1 mV | 196.5 mV | |
| vth_fall | 167.0 mV | 153.2 mV | 161.1 mV | 153.4 mV | 161.3 mV | |
| hysteresis | 40.2 mV | 53.8 mV | 35.3 mV | 53.7 mV | 35.2 mV | 20 to 100 mV |
| power-up X | 0.03 mV | 0.003 mV | 0.000 mV | 0.002 mV | 0.000 mV | goal under 108 mV |

Every row of the specification is met on the folded schematic, the hottest delay with 7.4 ns to spare. The goals of delay, energy, the cold delay and the stretch VDDL are missed, and the static goal is met.

## Hysteresis tolerance

| corner | nominal | MP4 -20 % | MP4 +20 % | MN4 -20 % | MN4 +20 % | window |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 40.21 mV | 39.62 mV | 40.60 mV | 37.18 mV | 42.86 mV | 37.18 to 42.86 mV |
| slow_1p08V_125C | 53.75 mV | 52.92 mV | 54.49 mV | 48.78 mV | 57.96 mV | 48.78 to 57.96 mV |
| slow_1p08V_m40C | 35.34 mV | 34.80 mV | 35.73 mV | 31.41 mV | 38.35 mV | 31.41 to 38.35 mV |

MN4 sets most of the hysteresis. With its W doubled to 4.80 um in the same five fingers, the hysteresis on the folded schematic was 51.5 mV at typ, 70.6 mV at slow-hot and 47.8 mV at slow-cold, each outside its corner's window. A doubled MP4 moves it by less, and on the search's stand-in netlist by under 3 mV.

## Power-up

| MOS corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| X, folded schematic (mV) | 0.03 | 0.00 | 1200.0 | 0.10 | 0.00 |

With VDDL at 0 V neither stack is driven, so leakage decides the state. At the ff corner the N1 stack leaks more than the N2 stack and X settles high. A leakier N2 stack fixed ff at all five corners on the search's sizes but raised the slow-hot tpd_lh to 25 to 31 ns, so we kept this size and rely on the block's isolation enable, as every shifter does.

## Run

The chosen size's results come from one `python3 -m benches.sizing chb_lsup_lk_1` run, the tolerance table from one `tolerance` run, the power-up table from one `power_up` run and the doubled MN4 from the same tolerance runs on the changed netlist, all with ngspice-45 on 2026-12-20. The topologies and about 460 sizes screened before them ran on stand-in netlists outside the repository, and only the figures quoted above come from them.
