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
| MPI | 2.85 | 0.13 | 5 of 0.57 |
| MNI | 0.90 | 0.13 | 1 |
| MN1 | 2.70 | 0.13 | 3 of 0.90 |
| MN2 | 4.50 | 0.13 | 5 of 0.90 |
| MP1 | 0.30 | 0.13 | 1 |
| MP2 | 2.00 | 0.13 | 2 of 1.00 |
| MP3 | 0.50 | 0.13 | 1 |
| MPO | 0.60 | 0.13 | 1 |
| MNO | 0.50 | 0.13 | 1 |

## Bench

`size.py` runs the shifter bench (`benches/shifter.py`) on the CDL, with each device split into the fingers that the generator folds it into and 2 to 4.5 fF of wiring on each inner net, the values that chb_lsup_dcvs_1's extraction gave nets of the same kind. chb_lsup_dcvs_1 taught us that the layout's narrow fingers carry far less subthreshold current than one wide device, so the schematic alone would have been optimistic. `python3 size.py` measures the CDL as written, and `python3 size.py sweep` adds every size in `candidates.txt`. Each run gets its own folder under `OUT` (default `/tmp/chb_lsup_wcm_1_sizing`), and `CORNERS` narrows a sweep to some of the points below.

| point | models | temperature | VDD | VDDL | input |
|---|---|---|---|---|---|
| typ | mos_tt | 25 C | 1.20 V | 0.40 V | 10 MHz |
| slow | mos_ss | 125 C | 1.08 V | 0.36 V | 10 MHz |
| cold | mos_ss | -40 C | 1.08 V | 0.36 V | 100 kHz |
| slow_1p32 | mos_ss | 125 C | 1.32 V | 0.36 V | 10 MHz |
| cold_1p32 | mos_ss | -40 C | 1.32 V | 0.36 V | 100 kHz |

## Sizes tried

Each line gives the worst figure over the five points, except the static power and energy, which are the typical point's. The specification asks for vddl_min at most 400 mV at typ and 360 mV elsewhere, tpd at most 25 ns, or 2500 ns at the cold points, and static power at most 1000 pW at typ. `first` is the CDL before sizing, and the grid sizes vary MPI, MN2, MP1 and MP2 around `mpi285`.

| size | cold tpd (ns) | other tpd (ns) | static (pW) | vddl_min (mV) | energy internal (fJ) | power-up X (mV) | what it showed |
|---|---|---|---|---|---|---|---|
| first | 2616 | 23.73 | 339 | 347 | 61.1 | 0.0 | converts at every point, but misses the cold delay row |
| pd27 | 2538 | 21.55 | 431 | 345 | 62.5 | 0.0 | wider pull-downs alone hardly help cold |
| pd36 | 2696 | 22.05 | 523 | 348 | 69.0 | 0.0 | a wider MN1 loads AN, and the cold falling edge of X slows |
| mn2_36 | 2817 | 22.77 | 441 | 333 | 54.2 | 1.7 | MN2 speeds the rising edge of X only |
| mirror15 | | | | | | | MP1 at 0.15 um cannot lift G at the cold points, so X never rises |
| out06 | 2478 | 22.35 | 339 | 345 | 41.0 | 0.0 | a smaller output inverter saves energy |
| mpi | 2419 | 19.17 | 384 | 345 | 45.3 | 0.0 | a stronger island inverter speeds AN |
| mni | 2185 | 19.07 | 385 | 328 | 36.4 | 0.0 | MNI at 0.90 um turns MN1 off sooner |
| mp3 | 2036 | 17.88 | 364 | 333 | 35.7 | 0.0 | a small MP3 leaves less capacitance on G |
| mpi285 | 1846 | 16.84 | 366 | 333 | 36.5 | 0.0 | five island fingers, as in chb_lsup_dcvs_1 |
| grid01 to grid16 | 1770 to 2321 | 16.15 to 19.69 | 341 to 409 | 322 to 338 | 32.4 to 40.6 | 0.0 to 1.6 | MN2 at 4.50 um and MP2 at 2.00 um give the most cold margin |
| chosen (grid14) | 1770 | 16.15 | 409 | 333 | 40.4 | 0.0 | 29 % margin on the cold delay row |

The falling edge of X sets tpd at the cold points. AN must rise through MPI, then MN1, in subthreshold at 0.36 V, must discharge G before MP3 lets the diode's current into Q. Both a stronger MPI and a smaller MP3 shorten that. Every size that converts has vddl_min between 322 and 348 mV and holds X within 2 mV of 0 V after power-up, so Q ends high with A and AN at 0 V. We did not probe which leakage path lifts Q there.

## Chosen size at each point

| point | tpd_lh (ns) | tpd_hl (ns) | static (pW) | vddl_min (mV) | energy internal (fJ) | power-up X (mV) |
|---|---|---|---|---|---|---|
| typ | 7.69 | 10.78 | 409 | 333 | 40.4 | 0.0 |
| slow | 12.82 | 16.15 | 2678 | 312 | 31.7 | 0.0 |
| cold | 1287 | 1770 | 3 | 329 | 98.2 | 0.0 |
| slow_1p32 | 15.48 | 13.24 | 3928 | 315 | 73.4 | 0.0 |
| cold_1p32 | 1599 | 1566 | 9 | 333 | 1307 | 0.0 |

Every row of the specification is met here, the VDD-max points included. Of the goals, power-up is met and the others are not: tpd at typ is 10.8 ns against 5 ns, the static power 409 pW against 220 pW, the internal energy 40.4 fJ against 30 fJ, and vddl_min at typ 333 mV against 300 mV. The drawn cell's figures after extraction are in its datasheet.

## Power-up

`python3 size.py power_up` holds VDDL and A at 0 V, ramps VDD from 0 V to 1.20 V in 10 us at 25 C, and reads X at 100 us with 0.1 pF on it, for the chosen size at the five MOS corners.

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| X (mV) | 0.0002 | 0.0000 | 0.0014 | 0.0002 | 0.0004 |

X stays low at every corner, so the cell meets its power-up goal by itself. A core that reads X before VDDL is up still sees a low, which is the safe level for req, but the datasheet keeps the supply order.

## Run

The sizes tried and the chosen size's points come from one `python3 size.py sweep`, and the power-up table from one `python3 size.py power_up`, both with ngspice-45 on 2026-12-20.
