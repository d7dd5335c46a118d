# chb_lsup_dcvs_1 sizing

## Design

chb_lsup_dcvs_1 is the library's conventional up-shifter and its reference cell. An input inverter on VDDL (MPI, MNI) makes AN. The pull-down pair MN1 (gate A) and MN2 (gate AN) sets a cross-coupled PMOS pair MP1 and MP2 on VDD, whose nodes are NB, which falls when A rises, and N, which rises when A rises. The output inverter MPO and MNO drives X from NB, so X = A.

| port | direction | domain |
|---|---|---|
| A | input | VDDL |
| X | output | VDD |
| VDDL | supply | low supply, MPI source and NWell island |
| VDD | supply | high supply (VDDH) |
| VSS | ground | |

The chosen sizes are in `../chb_lsup_dcvs_1.cdl`, one line per device with its total W. The generator folds them into the fingers below.

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| MPI | 2.85 | 0.18 | 5 of 0.57 |
| MNI | 0.64 | 0.13 | 1 |
| MN1 | 3.60 | 0.20 | 4 of 0.90 |
| MN2 | 3.60 | 0.20 | 4 of 0.90 |
| MP1 | 0.15 | 1.00 | 1 |
| MP2 | 0.15 | 2.00 | 1 |
| MPO | 1.00 | 0.13 | 2 of 0.50 |
| MNO | 0.90 | 0.13 | 1 |

## Bench

`python3 -m benches.sizing chb_lsup_dcvs_1` runs the shifter bench (`benches/shifter.py`) on the CDL at every point that the cell's specification names, and `sweep` adds every size in `sizing.toml`. Each device becomes the fingers that the generator draws in the row that the generator input gives it, with `pre_layout=0` as in the extracted netlist, and each inner net gets the wiring capacitance that `sizing.toml` states. The points and the rows that judge them come from the locked specification, so a size is reported against the same limits as the drawn cell.

| point | models | temperature | VDD | VDDL | input |
|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 25 C | 1.20 V | 0.40 V | 10 MHz |
| slow_1p08V_125C | mos_ss | 125 C | 1.08 V | 0.36 V | 10 MHz |
| slow_1p08V_125C@vdd=1.32 | mos_ss | 125 C | 1.32 V | 0.36 V | 10 MHz |

For each size the summary gives the worst value of each row over its points and says which rows and goals it misses. A point where the cell does not convert misses every row measured there. A run that ngspice fails is named, and the sweep exits non-zero once every size is printed. The static row at typ_1p20V_25C is one of the rows, so every size is held to it (third review, T1).

## Why the gate lengths changed

The first sizing kept every gate at 0.13 um, and the 27-site cell drawn from it missed the delay row after extraction (27.6 ns at typ, 42.3 ns at slow-hot) and did not convert at slow-hot with VDD 1.32 V. The folded netlist reproduces that cell closely (row `drawn27` below gives 25.0 and 37.4 ns and no conversion at the VDD-max point), so it is a fair stand-in for the layout. At a VDDL gate voltage the kit's NMOS carries far more current per um at a longer gate (*Circuits of the central cells* in the plan), so the sweeps varied every length.

The first grid varied the lengths of MN1, MN2, MP1 and MP2 at the old widths. Pull-downs at 0.20 to 0.30 um and MP1 at 0.5 to 1 um brought the slow-hot delay from 37 ns to 10 to 15 ns. With both pull-downs at 0.50 um the cell leaks over 1000 pW at typ. With MN1 at 0.20 um, MP1 at 0.5 um misses the VDD-max delay row in five sizes of six, and a 1 um MP2 let X settle high after power-up in two sizes, where a 2 um MP2 never did. The second grid held MN1 and MN2 at 0.20 um and MP2 at 2 um, and varied MP1's length, the island inverter, the output stage and MN2's width.

The chosen size is the second grid's `h1u_b_3p6u` with MPO in two fingers. MN1 and MN2 at 3.60 by 0.20 um carry enough subthreshold current to win against MP1 at VDD 1.32 V. MP1 at 1 um lifts NB faster than the former 2 um, which shortens the falling edge of X, the slower one. MP2 stays at 2 um, so that MN2 pulls N down against a weak device. The island inverter's 0.18 um gates bring the slow-hot delay from 13.8 to 11.7 ns against 0.13 um ones, for 0.25 um more island. MN2 at 3.60 um is as fast as at 4.50 um and saves a finger and 35 pW. The skewed output stage (`o` sizes, MPO 0.5 um and MNO 1.8 um) gains 0.3 ns for a second MNO finger, so we left it out. The static power rises from 209 pW to 366 pW at typ, because a 0.20 um NMOS leaks more than a 0.13 um one. The static goal of 220 pW is missed for that reason, and no size that meets the delay row met it.

## Results of the chosen size

| figure | typ_1p20V_25C | slow_1p08V_125C | slow-hot, VDD 1.32 V | limit |
|---|---|---|---|---|
| tpd_lh | 2.94 ns | 3.79 ns | 4.28 ns | |
| tpd_hl | 8.73 ns | 11.65 ns | 10.87 ns | |
| tpd | 8.73 ns | 11.65 ns | 10.87 ns | 25 ns at each, goal 5 ns at typ |
| static power, mean | 366 pW | 3577 pW | 4936 pW | 1000 pW at typ, goal 220 pW |
| vddl_min | 356 mV | 312 mV | 325 mV | 400 mV at typ, 360 mV at each slow point, goal 300 mV at typ |
| internal energy | 55.3 fJ | 43.8 fJ | 96.5 fJ | goal 30 fJ at typ |

Every specified limit is met with more than half the delay row to spare. The goals of delay, static power, vddl_min and energy are not met.

## Sizes tried

Each line gives tpd at the three points, and the static power, the highest vddl_min over the points, the internal energy at typ and the highest power-up level of X over the points. `drawn27` is the 27-site cell as drawn before this sizing, and its power-up figures are left out because one point does not convert. "run failed" marks a run that ngspice ended with a gmin-stepping warning, which the bench takes as a failed simulation.

| size | tpd typ (ns) | tpd slow (ns) | tpd slow, 1.32 V (ns) | static (pW) | vddl_min (mV) | energy (fJ) | power-up X (mV) |
|---|---|---|---|---|---|---|---|
| chosen | 8.73 | 11.65 | 10.87 | 366 | 356 | 55.3 | 0.0 |
| drawn27 | 24.97 | 37.42 | no conversion | 209 |  | 136.5 |  |
| g200_200_500n_1u | 9.00 | 12.55 | 24.92 | 396 | 384 | 122.0 | 0.0 |
| g200_200_500n_2u | 10.07 | 11.82 | 35.22 | 402 | 384 | 139.1 | 0.0 |
| g200_200_1u_1u | 10.28 | 14.76 | 14.62 | 398 | 352 | 78.4 | 0.0 |
| g200_200_1u_2u | 9.73 | 14.00 | 13.18 | 404 | 356 | 63.1 | 0.0 |
| g200_200_2u_1u | 12.65 | run failed | 18.17 | 404 |  | 80.6 |  |
| g200_200_2u_2u | 11.98 | 17.99 | 16.21 | 410 | 333 | 59.2 | 0.0 |
| g200_300_500n_1u | 11.28 | 10.85 | 31.61 | 586 | 384 | 165.1 | 0.0 |
| g200_300_500n_2u | 13.04 | 10.37 | 41.97 | 592 | 384 | 185.5 | 0.0 |
| g200_300_1u_1u | 9.26 | 12.86 | 12.16 | 589 | 356 | 93.6 | 0.0 |
| g200_300_1u_2u | 9.09 | 12.50 | 11.41 | 595 | 361 | 77.0 | 0.0 |
| g200_300_2u_1u | 11.30 | 16.52 | 14.96 | 595 | 338 | 92.4 | 1200.0 |
| g200_300_2u_2u | 11.24 | 16.37 | 14.21 | 601 | 338 | 69.3 | 0.0 |
| g200_500_500n_1u | 16.10 | 9.84 | 42.61 | 802 | 384 | 243.8 | 0.0 |
| g200_500_500n_2u | 18.28 | 9.14 | no conversion | 808 |  | 269.3 |  |
| g200_500_1u_1u | 9.55 | 11.92 | 11.17 | 805 | 361 | 121.9 | 0.0 |
| g200_500_1u_2u | 9.32 | 11.35 | 10.18 | 811 | 366 | 101.4 | 0.0 |
| g200_500_2u_1u | 11.60 | 15.59 | 13.97 | 811 | 342 | 116.5 | 0.0 |
| g200_500_2u_2u | 11.49 | 15.20 | 13.01 | 817 | 342 | 87.3 | 0.0 |
| g300_200_500n_1u | 8.98 | 12.55 | 12.56 | 548 | 352 | 91.0 | 0.0 |
| g300_200_500n_2u | 8.53 | 11.87 | 11.45 | 554 | 356 | 80.3 | 0.0 |
| g300_200_1u_1u | 10.26 | 14.70 | 14.58 | 550 | 347 | 82.2 | 1320.0 |
| g300_200_1u_2u | 9.72 | 13.96 | 13.17 | 556 | 328 | 64.9 | 0.0 |
| g300_200_2u_1u | 12.61 | 18.67 | 18.07 | 556 | 352 | 82.9 | 1320.0 |
| g300_200_2u_2u | 11.96 | 17.92 | 16.16 | 562 | 323 | 60.5 | 1320.0 |
| g300_300_500n_1u | 8.15 | 10.89 | 10.57 | 738 | 356 | 115.3 | 0.0 |
| g300_300_500n_2u | 7.96 | 10.46 | 9.88 | 744 | 356 | 103.9 | 0.0 |
| g300_300_1u_1u | 9.24 | 12.83 | 12.16 | 741 | 328 | 99.4 | 0.0 |
| g300_300_1u_2u | 9.08 | 12.48 | 11.43 | 747 | 333 | 80.1 | 0.0 |
| g300_300_2u_1u | 11.28 | run failed | 14.91 | 747 |  | 95.1 |  |
| g300_300_2u_2u | 11.22 | 16.31 | 14.17 | 753 | 309 | 70.8 | 0.0 |
| g300_500_500n_1u | 8.45 | 9.95 | 9.59 | 954 | 361 | 156.5 | 0.0 |
| g300_500_500n_2u | 8.19 | 9.32 | 8.65 | 960 | 361 | 143.4 | 0.0 |
| g300_500_1u_1u | 9.54 | 11.90 | 11.20 | 957 | 338 | 129.9 | 0.0 |
| g300_500_1u_2u | 9.31 | 11.34 | 10.24 | 963 | 338 | 105.8 | 0.0 |
| g300_500_2u_1u | 11.57 | 15.53 | 13.93 | 963 | 309 | 119.6 | 1200.0 |
| g300_500_2u_2u | 11.47 | 15.16 | 12.98 | 969 | 309 | 89.1 | 0.0 |
| g500_200_500n_1u | 9.00 | 12.56 | 12.58 | 720 | 347 | 92.4 | 1320.0 |
| g500_200_500n_2u | 8.54 | 11.88 | 11.47 | 726 | 342 | 81.1 | 0.0 |
| g500_200_1u_1u | 10.28 | 14.70 | 14.58 | 723 | 347 | 83.1 | 1320.0 |
| g500_200_1u_2u | 9.73 | 13.97 | 13.17 | 729 | 314 | 65.5 | 1320.0 |
| g500_200_2u_1u | 12.64 | 18.66 | 18.05 | 729 | 352 | 83.6 | 1320.0 |
| g500_200_2u_2u | 11.98 | 17.91 | 16.14 | 735 | 323 | 60.9 | 1320.0 |
| g500_300_500n_1u | 8.16 | 10.90 | 10.60 | 910 | 342 | 117.5 | 0.0 |
| g500_300_500n_2u | 7.97 | 10.47 | 9.92 | 916 | 347 | 105.2 | 0.0 |
| g500_300_1u_1u | 9.26 | run failed | 12.16 | 913 |  | 100.3 |  |
| g500_300_1u_2u | 9.09 | 12.48 | 11.43 | 919 | 319 | 80.6 | 0.0 |
| g500_300_2u_1u | 11.30 | run failed | 14.90 | 919 |  | 95.8 |  |
| g500_300_2u_2u | run failed | 16.31 | 14.16 |  |  |  |  |
| g500_500_500n_1u | 8.46 | 9.96 | 9.65 | 1126 | 352 | 159.5 | 0.0 |
| g500_500_500n_2u | 8.19 | 9.34 | 8.72 | 1132 | 352 | 145.2 | 0.0 |
| g500_500_1u_1u | 9.55 | 11.91 | 11.21 | 1129 | 319 | 130.9 | 0.0 |
| g500_500_1u_2u | 9.33 | 11.35 | 10.26 | 1135 | 323 | 106.4 | 0.0 |
| g500_500_2u_1u | 11.59 | 15.54 | 13.94 | 1135 | 291 | 120.3 | 1320.0 |
| g500_500_2u_2u | 11.49 | 15.18 | 12.99 | 1141 | 291 | 89.5 | 0.0 |
| h700n_a_3p6u | 8.61 | 12.50 | 12.09 | 368 | 370 | 65.4 | 0.0 |
| h700n_a_4p5u | 9.03 | 12.74 | 12.11 | 403 | 370 | 73.7 | 0.0 |
| h700n_ao_3p6u | 8.45 | 12.23 | 14.47 | 380 | 370 | 66.7 | 0.0 |
| h700n_ao_4p5u | 8.87 | 12.48 | 16.18 | 415 | 370 | 75.1 | 0.0 |
| h700n_b_3p6u | 8.02 | 10.41 | 9.88 | 362 | 370 | 65.1 | 0.0 |
| h700n_b_4p5u | 8.37 | 10.50 | 9.78 | 397 | 370 | 73.3 | 0.0 |
| h700n_bo_3p6u | 7.86 | 10.14 | 14.49 | 374 | 370 | 66.4 | 0.0 |
| h700n_bo_4p5u | 8.21 | 10.23 | 16.21 | 409 | 370 | 74.8 | 0.0 |
| h700n_c_3p6u | 7.95 | 11.54 | 11.06 | 371 | 370 | 66.8 | 0.0 |
| h700n_c_4p5u | 8.27 | 11.65 | 10.96 | 405 | 370 | 75.0 | 0.0 |
| h700n_co_3p6u | 7.79 | 11.27 | 15.04 | 383 | 370 | 68.1 | 0.0 |
| h700n_co_4p5u | 8.11 | 11.38 | 16.80 | 418 | 370 | 76.6 | 0.0 |
| h1u_a_3p6u | 9.33 | 13.77 | 13.14 | 370 | 356 | 55.8 | 0.0 |
| h1u_a_4p5u | 9.73 | 14.00 | 13.18 | 404 | 356 | 63.1 | 0.0 |
| h1u_ao_3p6u | 9.13 | 13.44 | 12.87 | 382 | 356 | 56.7 | 0.0 |
| h1u_ao_4p5u | 9.54 | 13.67 | 12.91 | 417 | 356 | 64.0 | 0.0 |
| h1u_b_3p6u | 8.73 | 11.65 | 10.87 | 364 | 356 | 55.5 | 0.0 |
| h1u_b_4p5u | 9.06 | 11.72 | 10.77 | 399 | 356 | 62.7 | 0.0 |
| h1u_bo_3p6u | 8.54 | 11.32 | 10.61 | 376 | 356 | 56.4 | 0.0 |
| h1u_bo_4p5u | 8.86 | 11.39 | 10.50 | 411 | 356 | 63.6 | 0.0 |
| h1u_c_3p6u | 8.66 | 12.80 | 12.08 | 372 | 356 | 56.8 | 0.0 |
| h1u_c_4p5u | 8.96 | 12.89 | 11.99 | 407 | 356 | 64.1 | 0.0 |
| h1u_co_3p6u | 8.46 | 12.47 | 11.81 | 384 | 356 | 57.7 | 0.0 |
| h1u_co_4p5u | 8.77 | 12.56 | 11.72 | 419 | 356 | 65.0 | 0.0 |
| h1p5u_a_3p6u | 10.49 | 15.82 | 14.74 | 373 | 342 | 53.0 | 0.0 |
| h1p5u_a_4p5u | 10.86 | 16.01 | 14.72 | 408 | 342 | 59.5 | 0.0 |
| h1p5u_ao_3p6u | 10.24 | 15.39 | 14.39 | 385 | 342 | 53.8 | 1200.0 |
| h1p5u_ao_4p5u | 10.61 | 15.59 | 14.38 | 420 | 342 | 60.3 | 0.0 |
| h1p5u_b_3p6u | 9.88 | 13.68 | 12.42 | 367 | 342 | 52.6 | 0.0 |
| h1p5u_b_4p5u | 10.18 | 13.70 | 12.25 | 402 | 342 | 59.1 | 0.0 |
| h1p5u_bo_3p6u | 9.63 | 13.25 | 12.07 | 379 | 342 | 53.4 | 1200.0 |
| h1p5u_bo_4p5u | 9.93 | 13.28 | 11.90 | 414 | 342 | 59.9 | 0.0 |
| h1p5u_c_3p6u | 9.81 | 14.83 | 13.65 | 375 | 342 | 53.8 | 0.0 |
| h1p5u_c_4p5u | 10.08 | 14.88 | 13.50 | 410 | 342 | 60.3 | 0.0 |
| h1p5u_co_3p6u | 9.56 | 14.41 | 13.31 | 387 | 342 | 54.5 | 1200.0 |
| h1p5u_co_4p5u | 9.83 | 14.46 | 13.15 | 422 | 342 | 61.0 | 0.0 |

## Power-up

`python3 -m benches.sizing chb_lsup_dcvs_1 power_up` holds VDDL and A at 0 V, ramps VDD from 0 V to 1.20 V in 10 us at 25 C, and reads X at 100 us with 0.1 pF on it. With `--layout` it runs the extracted netlist that `make extract` writes.

| MOS corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| X, folded schematic (mV) | 0.0000 | 0.0000 | 0.0004 | 0.0001 | 0.0000 |
| X, extracted cell (mV) | 0.0000 | 0.0000 | 0.0004 | 0.0001 | 0.0000 |

X settles low at every MOS corner on the extracted cell too. MN1 and MN2 are now of equal size, and the latch falls to the side where N is low, so the output inverter holds X at 0 V. The 27-site cell settled with X high at typ after extraction (1199.6 mV). The balance rests on the two pull-downs and on MP1 against MP2, so a resize that moves either must rerun this table.

## Against the extracted cell

`python3 -m benches.sizing chb_lsup_dcvs_1 extracted` runs the bench at typ_1p20V_25C on the folded schematic and on the extracted cell, and prints both with their ratio and the wiring of each net.

| figure | folded schematic | extracted | extracted / schematic |
|---|---|---|---|
| tpd | 8.73 ns | 10.03 ns | 1.149 |
| static power | 366.4 pW | 366.4 pW | 1.000 |

The extracted cell is 15 % slower. The sizing file's wiring comes from the 27-site cell, and the 25-site cell has more on AN (4.63 against 2.50 fF) and NB (5.48 against 4.53 fF), the two nodes of the slower edge. The static power agrees to the picowatt, since the wiring carries no leakage. The extracted cell's figures at each point, from `signoff sim`, are in its datasheet.

## Slow cold corner

The reference cell's specification names the typical and slow-hot corners only. For the study we ran the extracted cell at ss, -40 C, VDD 1.08 V and 100 kHz (`python3 -m benches.sizing chb_lsup_dcvs_1 extracted --limits signoff/chb.limits.toml --point slow_1p08V_m40C`). It does not convert at VDDL 0.36 V: X stays at 0 V after both edges of A, because MN1 cannot pull NB down against MP1. A bisection of the input level on the same netlist finds that it converts from VDDL 464 mV up, with tpd_lh 34.0 ns and tpd_hl 27.2 ns at 469 mV. The 27-site cell needed 479 mV on the schematic. Pull-downs of 0.20 um gain too little at -40 C for this topology, and the cells of the main library are the ones sized for that corner.

## Run

The sizes tried, the chosen size's results and the comparison come from one `python3 -m benches.sizing chb_lsup_dcvs_1 sweep` and one `extracted` run, the power-up table from one `power_up` and one `power_up --layout`, and the cold figures from one `extracted` run and one bisection, all with ngspice-45 on 2026-12-20. The extracted netlist is the one that `make extract` wrote for the 25-site cell.

The first sizing, with every gate at 0.13 um, ran on a shell deck of single devices. Its scripts and tables are in commit 087936e.
