# chb_lsup_wcm_1 sizing

## Design

chb_lsup_wcm_1 is the library's Wilson current-mirror up-shifter, after the current-mirror shifters that *Low-power 15T and 14T level-up shifters with current mirrors* reviews in Section 2. An input inverter on VDDL (MPI, MNI) makes AN. While A is low, MN1 pulls G down, so MP3 passes the current of the diode-connected MP2 up into Q, and MP1 mirrors that current back onto G. Once Q is high the mirror carries almost nothing, because no load draws on Q. When A rises, MN2 pulls Q down. The current that then flows through MP2 is mirrored by MP1 onto G, which turns MP3 off, so the pull-down fights a PMOS that switches itself off rather than one held on with the full VDD, as in chb_lsup_dcvs_1. The output inverter MPO and MNO drives X from Q, so X = A.

The paper's prose leaves the place of the feedback transistor open. We put MP3 in the output branch, between the diode node S and Q, with its gate on the mirror's input node G. That is the Wilson arrangement, and with it neither state holds a static current through the mirror.

| port | direction | domain |
|---|---|---|
| A | input | VDDL |
| X | output | VDD |
| VDDL | supply | low supply, MPI source and NWell island |
| VDD | supply | high supply (VDDH) |
| VSS | ground | |

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| MPI | 2.85 | 0.30 | 5 of 0.57 |
| MNI | 0.90 | 0.13 | 1 |
| MN1 | 0.90 | 0.30 | 1 |
| MN2 | 0.90 | 0.50 | 1 |
| MP1 | 0.45 | 0.13 | 1 |
| MP2 | 1.50 | 0.13 | 2 of 0.75 |
| MP3 | 0.50 | 0.13 | 1 |
| MPO | 0.60 | 0.30 | 1 |
| MNO | 0.50 | 0.13 | 1 |

## Bench

`python3 -m benches.sizing chb_lsup_wcm_1` runs the shifter bench on the CDL at every point that the cell's specification names, folded as the generator folds it and with the wiring that `sizing.toml` states, and `sweep` adds every size there. *chb_lsup_dcvs_1 sizing* describes the method. The points are the three corners and the two slow corners with VDD at 1.32 V.

| point | models | temperature | VDD | VDDL | input |
|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 25 C | 1.20 V | 0.40 V | 10 MHz |
| slow_1p08V_125C | mos_ss | 125 C | 1.08 V | 0.36 V | 10 MHz |
| slow_1p08V_m40C | mos_ss | -40 C | 1.08 V | 0.36 V | 100 kHz |
| slow_1p08V_125C@vdd=1.32 | mos_ss | 125 C | 1.32 V | 0.36 V | 10 MHz |
| slow_1p08V_m40C@vdd=1.32 | mos_ss | -40 C | 1.32 V | 0.36 V | 100 kHz |

## Why the gate lengths changed

The 30-site cell, with every gate at 0.13 um, met its rows after extraction but took 1566 ns at the cold corner, against a 2500 ns row and a 100 ns goal. Both of its edges are slow there. The rising edge of X waits for MN2 to pull Q down in subthreshold against MP3, and the falling edge waits for the island inverter's PMOS to lift AN and for MN1 to pull G down. A longer NMOS gate carries far more current at a VDDL gate voltage when cold, and a longer PMOS gate gains a little.

The first grid lengthened the pull-downs to 0.30 to 1 um and the island inverter to 0.30 um. The worse of the two cold points fell from 1662 ns to between 390 and 980 ns, and the island inverter's 0.30 um gates cut the cold delay at VDD 1.08 V from 760 to 980 ns to 220 to 280 ns. The static power, though, rose to 1100 to 1900 pW. Two leakage paths are multiplied by the mirror. With A high, MN1's leakage pulls G a little below VDD, MP3 then lets the diode's current through, and MP1 returns only its share of that current to G, so the supply current is MN1's leakage over the mirror ratio (0.15 in the first size). With A low, MN2's leakage runs through the diode and holds Q below VDD, by 0.11 V in one size of the second grid, and the output PMOS then leaks many times more than with its gate at VDD.

The second grid raised the mirror ratio to 0.6 and 1. The static power with A high fell by more than half, but with A low it rose, and the cell no longer held X low after power-up. The third grid settled on a ratio of 0.3 (MP1 0.45 um, MP2 1.5 um), kept the pull-downs short enough to leak little (0.30 and 0.50 um), and gave the output PMOS a 0.30 um gate, which leaks less with its gate just below VDD. The fourth grid checked the input stage around that size. A wider island inverter slows the cold rising edge with VDD at 1.32 V, a narrower one the cold falling edge, a 0.50 um island gate gains nothing, and half an MNI slows the cold rising edge with VDD at 1.32 V. The chosen size is `nsbbl`, which the fourth grid repeats as `paaaa`.

## Results of the chosen size

| figure | typ | slow-hot | cold | slow-hot, VDD 1.32 V | cold, VDD 1.32 V | limit |
|---|---|---|---|---|---|---|
| tpd_lh | 5.12 ns | 7.26 ns | 28.0 ns | 9.61 ns | 249.0 ns | |
| tpd_hl | 6.93 ns | 9.96 ns | 281.4 ns | 7.75 ns | 250.6 ns | |
| tpd | 6.93 ns | 9.96 ns | 281.4 ns | 9.61 ns | 250.6 ns | 25 ns, or 2500 ns cold; goals 5 ns at typ and 100 ns cold |
| static power, mean | 518 pW | 6196 pW | 3.3 pW | 8870 pW | 9.8 pW | 1000 pW at typ, goal 220 pW |
| vddl_min | 291 mV | 257 mV | 278 mV | 266 mV | 289 mV | 400 mV at typ, 360 mV elsewhere, goal 300 mV at typ |
| internal energy | 27.9 fJ | 22.2 fJ | 62.0 fJ | 44.2 fJ | 335 fJ | goal 30 fJ at typ |

Every specified limit is met. The cold delay is about a sixth of the 0.13 um cell's, and the internal energy and vddl_min at typ meet their goals on the folded schematic. The static power rises from 403 pW to 518 pW, and the static goal of 220 pW and the cold delay goal of 100 ns are missed.

## Sizes tried

Each line gives tpd at the five points, and the static power and internal energy at typ, the highest vddl_min over the points and the highest power-up level of X over the points. `drawn30` is the 30-site cell before this sizing.

| size | tpd typ (ns) | tpd slow (ns) | tpd cold (ns) | tpd slow, 1.32 V (ns) | tpd cold, 1.32 V (ns) | static (pW) | vddl_min (mV) | energy (fJ) | power-up X (mV) |
|---|---|---|---|---|---|---|---|---|---|
| chosen | 6.93 | 9.96 | 281.40 | 9.61 | 250.60 | 518 | 291 | 27.9 | 0.0 |
| drawn30 | 10.28 | 15.33 | 1662.00 | 15.67 | 1617.00 | 403 | 333 | 40.4 | 0.0 |
| waas | 6.74 | 9.89 | 849.80 | 11.82 | 821.40 | 1843 | 309 | 49.3 | 0.0 |
| waal | 6.33 | 8.62 | 241.80 | 12.02 | 567.90 | 1834 | 309 | 50.1 | 0.0 |
| wabs | 6.95 | 10.13 | 975.10 | 11.27 | 938.20 | 1744 | 307 | 48.4 | 0.0 |
| wabl | 6.48 | 8.72 | 275.70 | 11.47 | 485.80 | 1735 | 307 | 49.1 | 0.0 |
| wacs | 7.22 | 10.72 | 765.40 | 9.89 | 742.90 | 1328 | 305 | 44.8 | 0.0 |
| wacl | 6.81 | 9.42 | 222.10 | 10.09 | 567.90 | 1319 | 305 | 45.4 | 0.0 |
| wbas | 6.85 | 10.12 | 855.50 | 8.11 | 826.40 | 1812 | 312 | 50.7 | 0.0 |
| wbal | 6.44 | 8.84 | 244.40 | 8.10 | 696.40 | 1803 | 312 | 51.5 | 0.0 |
| wbbs | 7.06 | 10.35 | 982.50 | 8.36 | 944.60 | 1713 | 312 | 49.7 | 0.0 |
| wbbl | 6.59 | 8.95 | 278.50 | 8.02 | 627.00 | 1704 | 312 | 50.5 | 0.0 |
| wbcs | 7.34 | 10.97 | 770.00 | 9.02 | 746.90 | 1297 | 309 | 45.9 | 0.0 |
| wbcl | 6.93 | 9.66 | 224.70 | 7.65 | 688.50 | 1288 | 309 | 46.6 | 0.0 |
| wcas | 6.77 | 9.97 | 850.60 | 14.19 | 822.10 | 1917 | 309 | 48.4 | 0.0 |
| wcal | 6.36 | 8.69 | 242.20 | 14.40 | 476.40 | 1908 | 309 | 49.1 | 0.0 |
| wcbs | 6.98 | 10.20 | 976.20 | 13.68 | 939.10 | 1818 | 305 | 47.6 | 0.0 |
| wcbl | 6.51 | 8.80 | 276.10 | 13.87 | 385.70 | 1809 | 305 | 48.3 | 0.0 |
| wccs | 7.25 | 10.80 | 766.00 | 12.57 | 743.50 | 1402 | 305 | 44.0 | 0.0 |
| wccl | 6.84 | 9.50 | 222.50 | 12.77 | 478.50 | 1393 | 305 | 44.7 | 0.0 |
| wdas | 9.64 | 15.76 | 843.80 | 21.37 | 816.10 | 1638 | 323 | 53.2 | 0.0 |
| wdal | 9.79 | 15.96 | 239.30 | 21.58 | 633.10 | 1629 | 323 | 53.9 | 0.0 |
| wdbs | 9.15 | 15.07 | 967.40 | 21.30 | 931.30 | 1539 | 323 | 51.7 | 0.0 |
| wdbl | 9.29 | 15.26 | 273.00 | 21.49 | 557.10 | 1530 | 323 | 52.5 | 0.0 |
| wdcs | 9.16 | 14.51 | 760.60 | 19.65 | 738.80 | 1123 | 319 | 50.1 | 0.0 |
| wdcl | 9.31 | 14.71 | 219.60 | 19.85 | 630.40 | 1114 | 319 | 50.9 | 0.0 |
| maao | 6.27 | 8.76 | 221.80 | 8.60 | 402.00 | 1207 | 299 | 39.0 | 0.0 |
| maap | 7.35 | 10.83 | 252.20 | 8.46 | 228.90 | 1274 | 281 | 31.3 | 1296.0 |
| maaq | 8.10 | 11.89 | 277.20 | 9.81 | 253.20 | 1474 | 271 | 34.5 | 1320.0 |
| maar | 8.51 | 13.15 | 287.30 | 9.99 | 254.30 | 1725 | 268 | 33.4 | 1320.0 |
| mabo | 7.72 | 12.24 | 219.30 | 16.97 | 453.90 | 1003 | 309 | 41.9 | 0.0 |
| mabp | 7.18 | 10.50 | 246.90 | 8.75 | 225.30 | 884 | 281 | 30.0 | 330.6 |
| mabq | 7.86 | 11.47 | 269.00 | 9.45 | 246.80 | 988 | 268 | 32.0 | 1319.0 |
| mabr | 8.25 | 12.65 | 278.20 | 9.63 | 247.90 | 1132 | 268 | 31.1 | 1319.0 |
| maco | 6.27 | 8.74 | 221.80 | 9.08 | 579.00 | 1026 | 307 | 38.5 | 0.0 |
| macp | 7.34 | 10.81 | 252.00 | 8.44 | 318.90 | 927 | 294 | 30.9 | 833.6 |
| macq | 8.08 | 11.86 | 277.00 | 9.79 | 253.00 | 1042 | 289 | 34.1 | 1320.0 |
| macr | 8.49 | 13.10 | 287.00 | 9.96 | 254.10 | 1195 | 289 | 33.1 | 1320.0 |
| mbao | 6.81 | 9.42 | 222.10 | 10.09 | 567.90 | 1319 | 305 | 45.4 | 0.0 |
| mbap | 8.07 | 11.83 | 247.00 | 9.57 | 225.30 | 1313 | 289 | 34.8 | 992.7 |
| mbaq | 9.00 | 13.16 | 262.00 | 11.33 | 242.70 | 1505 | 281 | 37.3 | 1320.0 |
| mbar | 9.36 | 14.37 | 275.10 | 11.41 | 243.00 | 1756 | 278 | 36.3 | 1320.0 |
| mbbo | 9.31 | 14.71 | 219.60 | 19.85 | 630.40 | 1114 | 319 | 50.9 | 0.0 |
| mbbp | 7.88 | 11.47 | 242.60 | 9.70 | 271.80 | 923 | 291 | 33.6 | 295.6 |
| mbbq | 8.73 | 12.68 | 256.20 | 10.89 | 238.40 | 1019 | 278 | 35.1 | 1318.0 |
| mbbr | 9.08 | 13.82 | 267.90 | 10.99 | 238.70 | 1163 | 278 | 34.0 | 1318.0 |
| mbco | 6.80 | 9.39 | 222.10 | 10.74 | 775.30 | 1138 | 314 | 44.8 | 0.0 |
| mbcp | 8.06 | 11.80 | 246.90 | 9.55 | 446.30 | 966 | 302 | 34.5 | 797.9 |
| mbcq | 8.99 | 13.12 | 261.80 | 11.30 | 299.40 | 1073 | 296 | 37.0 | 1320.0 |
| mbcr | 9.35 | 14.32 | 274.90 | 11.38 | 300.00 | 1226 | 296 | 36.0 | 1320.0 |
| mcao | 6.30 | 8.65 | 257.80 | 9.53 | 383.50 | 1353 | 299 | 42.2 | 0.0 |
| mcap | 7.18 | 10.38 | 302.30 | 7.84 | 272.80 | 1329 | 281 | 34.7 | 809.9 |
| mcaq | 7.62 | 11.01 | 341.80 | 8.60 | 305.10 | 1519 | 273 | 38.6 | 1320.0 |
| mcar | 8.16 | 12.39 | 350.50 | 8.90 | 307.80 | 1768 | 271 | 36.3 | 1320.0 |
| mcbo | 8.10 | 13.08 | 255.00 | 18.47 | 442.40 | 1148 | 314 | 45.0 | 0.0 |
| mcbp | 7.04 | 10.09 | 295.20 | 9.99 | 267.90 | 939 | 286 | 33.4 | 6.0 |
| mcbq | 7.45 | 10.67 | 329.80 | 8.37 | 296.40 | 1033 | 277 | 35.7 | 1308.0 |
| mcbr | 7.95 | 11.96 | 337.90 | 8.66 | 299.00 | 1176 | 272 | 33.6 | 1308.0 |
| mcco | 6.29 | 8.63 | 257.70 | 10.01 | 586.80 | 1172 | 309 | 41.7 | 0.0 |
| mccp | 7.18 | 10.36 | 302.10 | 7.83 | 314.20 | 982 | 296 | 34.2 | 225.0 |
| mccq | 7.61 | 10.98 | 341.40 | 8.59 | 304.80 | 1087 | 291 | 38.1 | 1318.0 |
| mccr | 8.14 | 12.36 | 350.10 | 8.89 | 307.50 | 1239 | 291 | 35.9 | 1318.0 |
| noaas | 7.08 | 10.24 | 610.80 | 14.36 | 726.90 | 872 | 319 | 42.8 | 0.0 |
| noaal | 8.14 | 12.08 | 606.80 | 15.85 | 733.80 | 810 | 319 | 39.5 | 0.0 |
| noabs | 6.23 | 8.97 | 451.30 | 12.64 | 567.90 | 626 | 309 | 37.0 | 0.0 |
| noabl | 7.20 | 10.68 | 447.80 | 14.12 | 574.60 | 564 | 314 | 34.9 | 0.0 |
| nobas | 6.41 | 8.90 | 219.10 | 13.89 | 526.20 | 965 | 309 | 42.3 | 0.0 |
| nobal | 7.42 | 10.75 | 222.60 | 15.27 | 531.20 | 875 | 309 | 39.8 | 0.0 |
| nobbs | 6.23 | 8.64 | 247.70 | 12.18 | 380.00 | 719 | 300 | 36.6 | 0.0 |
| nobbl | 6.54 | 9.58 | 252.30 | 13.56 | 384.80 | 629 | 305 | 35.0 | 0.0 |
| nocas | 12.33 | 22.36 | 422.00 | 29.86 | 625.30 | 855 | 330 | 37.9 | 0.0 |
| nocal | 13.69 | 24.46 | 391.50 | 32.09 | 630.80 | 798 | 335 | 34.3 | 0.0 |
| nocbs | 11.28 | 20.40 | 281.50 | 27.90 | 472.20 | 609 | 325 | 35.5 | 0.0 |
| nocbl | 12.64 | 22.51 | 256.90 | 30.13 | 477.60 | 552 | 330 | 32.3 | 0.0 |
| npaas | 7.13 | 10.38 | 326.30 | 8.16 | 446.40 | 633 | 302 | 29.6 | 298.8 |
| npaal | 7.42 | 10.92 | 313.30 | 8.68 | 453.50 | 521 | 302 | 29.8 | 214.8 |
| npabs | 7.36 | 10.68 | 311.70 | 8.43 | 312.30 | 544 | 294 | 26.6 | 325.6 |
| npabl | 7.69 | 11.25 | 328.40 | 8.86 | 319.10 | 432 | 294 | 26.8 | 243.0 |
| npbas | 7.14 | 10.41 | 246.40 | 8.18 | 266.60 | 811 | 291 | 29.5 | 311.3 |
| npbal | 7.44 | 10.95 | 253.70 | 8.55 | 271.80 | 648 | 291 | 29.9 | 228.3 |
| npbbs | 7.37 | 10.71 | 312.00 | 8.45 | 274.60 | 722 | 278 | 26.6 | 338.2 |
| npbbl | 7.71 | 11.28 | 328.60 | 8.88 | 287.70 | 559 | 278 | 27.0 | 256.5 |
| npcas | 7.15 | 11.85 | 243.80 | 14.09 | 358.40 | 601 | 300 | 29.4 | 60.5 |
| npcal | 8.24 | 13.54 | 251.10 | 15.84 | 364.20 | 498 | 305 | 27.9 | 29.1 |
| npcbs | 7.28 | 10.54 | 306.10 | 12.64 | 270.40 | 511 | 291 | 26.2 | 79.6 |
| npcbl | 7.62 | 12.22 | 322.70 | 14.39 | 283.50 | 409 | 295 | 25.4 | 34.9 |
| nsaas | 6.56 | 9.33 | 448.00 | 10.05 | 552.00 | 649 | 307 | 32.7 | 0.0 |
| nsaal | 6.78 | 9.73 | 442.30 | 11.39 | 559.10 | 573 | 309 | 31.7 | 0.0 |
| nsabs | 6.69 | 9.53 | 303.10 | 8.71 | 407.20 | 509 | 299 | 28.4 | 0.0 |
| nsabl | 6.92 | 9.94 | 298.30 | 10.02 | 414.10 | 433 | 302 | 27.9 | 0.0 |
| nsbas | 6.56 | 9.35 | 231.00 | 9.69 | 374.00 | 768 | 296 | 31.8 | 0.0 |
| nsbal | 6.79 | 9.76 | 236.00 | 10.95 | 379.10 | 658 | 300 | 31.5 | 0.0 |
| nsbbs | 6.70 | 9.55 | 272.60 | 8.38 | 244.10 | 628 | 286 | 28.0 | 0.0 |
| nsbbl | 6.93 | 9.96 | 281.40 | 9.61 | 250.60 | 518 | 291 | 27.9 | 0.0 |
| nscas | 8.90 | 15.33 | 229.20 | 18.77 | 463.80 | 627 | 314 | 30.3 | 0.0 |
| nscal | 10.06 | 17.12 | 234.30 | 20.66 | 469.40 | 557 | 314 | 28.2 | 0.0 |
| nscbs | 7.95 | 13.63 | 269.40 | 17.04 | 325.60 | 487 | 305 | 27.5 | 0.0 |
| nscbl | 9.12 | 15.43 | 278.20 | 18.93 | 331.10 | 418 | 309 | 25.8 | 0.0 |
| paaaa | 6.93 | 9.96 | 281.40 | 9.61 | 250.60 | 518 | 291 | 27.9 | 0.0 |
| paaab | 9.12 | 15.43 | 278.20 | 18.93 | 331.10 | 418 | 309 | 25.8 | 0.0 |
| paaba | 6.79 | 9.76 | 236.00 | 10.95 | 379.10 | 658 | 300 | 31.5 | 0.0 |
| paabb | 10.06 | 17.12 | 234.30 | 20.66 | 469.40 | 557 | 314 | 28.2 | 0.0 |
| pabaa | 6.88 | 9.63 | 232.90 | 15.03 | 591.30 | 517 | 309 | 41.1 | 0.0 |
| pabab | 12.70 | 22.96 | 229.70 | 27.41 | 804.90 | 417 | 333 | 34.9 | 0.0 |
| pabba | 7.93 | 9.36 | 183.50 | 18.17 | 960.60 | 657 | 323 | 49.5 | 0.0 |
| pabbb | 14.93 | 27.25 | 181.70 | 31.78 | 1196.00 | 556 | 342 | 40.4 | 0.0 |
| pbaaa | 7.38 | 10.73 | 262.20 | 9.95 | 251.40 | 517 | 291 | 28.9 | 0.0 |
| pbaab | 9.31 | 15.75 | 259.00 | 19.26 | 333.60 | 416 | 309 | 26.3 | 0.0 |
| pbaba | 7.23 | 10.51 | 217.00 | 11.31 | 381.60 | 656 | 300 | 32.6 | 0.0 |
| pbabb | 10.28 | 17.48 | 215.20 | 21.02 | 471.90 | 556 | 314 | 28.7 | 0.0 |
| pbbaa | 7.31 | 10.33 | 217.90 | 15.92 | 598.90 | 516 | 314 | 43.7 | 0.0 |
| pbbab | 13.22 | 23.85 | 214.70 | 28.30 | 812.50 | 415 | 333 | 36.2 | 0.0 |
| pbbba | 8.38 | 10.02 | 169.20 | 19.12 | 968.40 | 656 | 323 | 52.4 | 0.0 |
| pbbbb | 15.48 | 28.20 | 167.40 | 32.72 | 1204.00 | 555 | 342 | 41.8 | 0.0 |
| pcaaa | 6.46 | 9.43 | 247.40 | 10.24 | 308.40 | 520 | 295 | 29.7 | 0.0 |
| pcaab | 9.55 | 16.21 | 244.20 | 19.75 | 397.90 | 419 | 314 | 27.0 | 0.0 |
| pcaba | 6.30 | 9.21 | 201.70 | 11.67 | 452.90 | 660 | 305 | 33.6 | 0.0 |
| pcabb | 10.57 | 18.05 | 199.90 | 21.63 | 551.00 | 559 | 319 | 29.5 | 0.0 |
| pcbaa | 7.52 | 9.21 | 199.00 | 16.58 | 771.60 | 519 | 319 | 45.8 | 0.0 |
| pcbab | 13.80 | 25.04 | 195.80 | 29.67 | 1007.00 | 418 | 338 | 37.8 | 0.0 |
| pcbba | 8.59 | 9.47 | 150.80 | 19.94 | 1184.00 | 659 | 328 | 54.9 | 0.0 |
| pcbbb | 16.16 | 29.65 | 149.00 | 34.33 | 1442.00 | 558 | 347 | 43.6 | 0.0 |
| pdaaa | 8.01 | 11.18 | 360.40 | 8.99 | 329.60 | 517 | 284 | 26.0 | 0.0 |
| pdaab | 8.69 | 14.68 | 357.10 | 18.11 | 327.30 | 416 | 305 | 24.7 | 0.0 |
| pdaba | 7.89 | 11.00 | 315.10 | 10.19 | 304.40 | 656 | 291 | 29.3 | 0.0 |
| pdabb | 9.54 | 16.18 | 313.20 | 19.67 | 386.90 | 556 | 309 | 26.8 | 0.0 |
| pdbaa | 7.73 | 10.76 | 308.30 | 13.37 | 408.20 | 516 | 305 | 36.2 | 0.0 |
| pdbab | 11.56 | 20.78 | 305.10 | 25.06 | 600.00 | 415 | 323 | 32.0 | 0.0 |
| pdbba | 7.62 | 10.54 | 256.40 | 16.29 | 734.20 | 655 | 314 | 43.9 | 0.0 |
| pdbbb | 13.63 | 24.76 | 254.50 | 29.12 | 947.20 | 555 | 338 | 37.1 | 0.0 |

## Power-up

`python3 -m benches.sizing chb_lsup_wcm_1 power_up` holds VDDL and A at 0 V, ramps VDD from 0 V to 1.20 V in 10 us at 25 C, and reads X at 100 us with 0.1 pF on it. With `--layout` it runs the extracted cell.

| MOS corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| X, folded schematic (mV) | 0.0001 | 0.0000 | 0.0003 | 0.0000 | 0.0004 |
| X, extracted cell (mV) | 0.0001 | 0.0000 | 0.0003 | 0.0001 | 0.0004 |

X stays low at every corner, so the cell meets its power-up goal by itself. In the second grid, every size with a mirror ratio of 0.6 or 1 left X between 6 mV and the full VDD after power-up at one point or more, where the sizes with the first ratio held it below 0.1 mV. That is one reason for the ratio of 0.3. A core that reads X before VDDL is up still sees a low, which is the safe level for req, but the datasheet keeps the supply order.

## Against the extracted cell

`python3 -m benches.sizing chb_lsup_wcm_1 extracted` runs the bench at typ_1p20V_25C on the folded schematic and on the extracted 28-site cell.

| figure | folded schematic | extracted | extracted / schematic |
|---|---|---|---|
| tpd | 6.93 ns | 7.02 ns | 1.013 |
| static power | 518.5 pW | 518.5 pW | 1.000 |

At the cold points the two part further. `signoff run signoff/chb.toml` gives 296.8 ns on the extracted cell at the cold corner, 5 % over the folded schematic's 281.4 ns, and 459.6 ns with VDD at 1.32 V, 1.8 times its 250.6 ns. That is the rising edge, where MN2 at 0.36 V fights MP3 and the diode at 1.32 V, so a small difference in either side's current moves the delay a great deal. On an earlier 28-site layout, which gave 510 ns there after extraction, the folded schematic with that layout's own wiring gave 221 ns, so the wiring's total is not the cause. We have not found it. The row is 2500 ns, so the extracted cell keeps a factor of 5 to it.

## Run

The sizes tried and the chosen size's results come from one `python3 -m benches.sizing chb_lsup_wcm_1 sweep`, the power-up table from one `power_up` and one `power_up --layout`, and the comparison from one `extracted` run, all with ngspice-45 on 2026-12-20. The sizing file's wiring comes from the 30-site cell. The first sizing, with every gate at 0.13 um, used a script of its own, which is in commit 087936e with its table.
