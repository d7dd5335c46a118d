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
| MPI | 4.50 | 0.30 | 10 of 0.45 | Schmitt inverter, pull-up |
| MNI | 0.30 | 0.30 | 1 | Schmitt inverter, pull-down |
| MP4 | 0.90 | 0.30 | 2 of 0.45 | hysteresis, pull-up branch on A |
| MPS | 0.70 | 0.30 | 2 of 0.35 | switch of MP4's branch, gate X |
| MN4 | 2.40 | 0.30 | 5 of 0.48 | hysteresis, pull-down branch on A |
| MNS | 0.30 | 0.13 | 1 | switch of MN4's branch, gate X |
| MN1, MN2, MN3 | 2.49 | 0.50 | 3 of 0.83 each | N1 stack, gate A |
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

We refolded the netlist for drawing. MN1 to MN3 went from 2.50 to 2.49 um, so that each folds into three fingers on the 5 nm grid and the three make one diffusion chain, and MPI folds into ten fingers, so that both ends of its chain are VDDL. The tables below come from the refolded netlist. Against the first fold, the rising delay at the cold points fell by 4.9 and 5.4 %, no other delay moved by more than 2.2 %, and no hysteresis by more than 0.6 %.

| figure | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C | slow-hot, VDD 1.32 V | slow-cold, VDD 1.32 V | limit |
|---|---|---|---|---|---|---|
| tpd_lh | 10.19 ns | 17.43 ns | 230.0 ns | 15.73 ns | 218.1 ns | |
| tpd_hl | 12.36 ns | 16.22 ns | 453.0 ns | 15.02 ns | 442.1 ns | |
| tpd | 12.36 ns | 17.43 ns | 453.0 ns | 15.73 ns | 442.1 ns | 25 ns warm, 2500 ns cold, goals 5 ns at typ and 100 ns cold |
| static power, mean | 146.7 pW | 1422 pW | 6.8 pW | 1777 pW | 23.3 pW | 1000 pW at typ, goal 220 pW |
| vddl_min | 318.8 mV | 270.0 mV | 291.1 mV | 270.7 mV | 288.8 mV | 400 mV at typ, 360 mV at each slow point, goal 300 mV at typ |
| internal energy | 36.9 fJ | 31.5 fJ | 39.0 fJ | 45.2 fJ | 56.0 fJ | goal 30 fJ at typ |
| vth_rise | 207.3 mV | 206.7 mV | 196.2 mV | 206.7 mV | 196.4 mV | |
| vth_fall | 167.1 mV | 153.0 mV | 161.1 mV | 153.0 mV | 161.1 mV | |
| hysteresis | 40.3 mV | 53.7 mV | 35.1 mV | 53.8 mV | 35.2 mV | 20 to 100 mV |
| power-up X | 0.03 mV | 0.003 mV | 0.000 mV | 0.002 mV | 0.000 mV | goal under 108 mV |

Every row of the specification is met on the folded schematic, the hottest delay with 7.6 ns to spare. The goals of delay, energy, the cold delay and the stretch VDDL are missed, and the static goal is met.

## Hysteresis tolerance

| corner | nominal | MP4 -20 % | MP4 +20 % | MN4 -20 % | MN4 +20 % | window |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 40.25 mV | 39.74 mV | 40.74 mV | 37.29 mV | 42.96 mV | 37.29 to 42.96 mV |
| slow_1p08V_125C | 53.73 mV | 53.07 mV | 54.41 mV | 48.85 mV | 57.96 mV | 48.85 to 57.96 mV |
| slow_1p08V_m40C | 35.10 mV | 34.88 mV | 35.72 mV | 31.50 mV | 38.51 mV | 31.50 to 38.51 mV |

MN4 sets most of the hysteresis. With its W doubled to 4.80 um in the same five fingers, the hysteresis on the folded schematic was 51.7 mV at typ, 70.9 mV at slow-hot and 47.7 mV at slow-cold, each outside its corner's window, while every row of the specification still held. A doubled MP4 moves it by less, and on the search's stand-in netlist by under 3 mV.

## Power-up

| MOS corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| X, folded schematic (mV) | 0.03 | 0.00 | 1200.0 | 0.13 | 0.00 |

With VDDL at 0 V neither stack is driven, so leakage decides the state. At the ff corner the N1 stack leaks more than the N2 stack and X settles high. A leakier N2 stack fixed ff at all five corners on the search's sizes but raised the slow-hot tpd_lh to 25 to 31 ns, so we kept this size and rely on the block's isolation enable, as every shifter does.

## Run

The chosen size's results come from one `python3 -m benches.sizing chb_lsup_lk_1` run, the tolerance table from one `tolerance` run, the power-up table from one `power_up` run and the doubled MN4 from one sweep of that size alone, all on the refolded netlist with ngspice-45 on 2026-12-21. The topologies and about 460 sizes screened before them ran on stand-in netlists outside the repository, and only the figures quoted above come from them.
