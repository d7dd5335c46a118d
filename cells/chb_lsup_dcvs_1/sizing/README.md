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

The chosen sizes are in `../chb_lsup_dcvs_1.cdl`, one line per device with its total W. The layout generator folds them into the fingers below.

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| MPI | 2.85 | 0.13 | 5 of 0.57 |
| MNI | 0.64 | 0.13 | 1 |
| MN1 | 3.60 | 0.13 | 4 of 0.90 |
| MN2 | 4.50 | 0.13 | 5 of 0.90 |
| MP1, MP2 | 0.15 | 2.00 | 1 |
| MPO | 1.00 | 0.13 | 1 |
| MNO | 0.90 | 0.13 | 1 |

## Bench

`run.sh` measures the CDL as written, and `run.sh sweep` adds every size in `candidates.txt`. Each run gets its own folder under `OUT` (default `/tmp/chb_lsup_dcvs_1_sizing`) with a copy of the kit's `.spiceinit`, and the summary lands in `OUT/summary.txt`. Every ngspice run is single-threaded, and up to `JOBS` (default `nproc`) of them run side by side. The CDL's devices become instances of the kit's `sg13_lv_nmos` and `sg13_lv_pmos` subcircuits, and the models come from `cornerMOSlv.lib` with PDK=ihp-sg13g2.

X drives 0.1 pF. A is a square wave from 0 V to VDDL with 2 ns edges, and all figures come from the second period.

| corner | models | temperature | VDD | VDDL | input |
|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 25 C | 1.20 V | 0.40 V | 10 MHz |
| slow_1p08V_125C | mos_ss | 125 C | 1.08 V | 0.36 V | 10 MHz |
| slow_1p08V_m40C | mos_ss | -40 C | 1.08 V | 0.36 V | 100 kHz |
| slow_125C_1p32V | mos_ss | 125 C | 1.32 V | 0.36 V | 10 MHz |

The last line is the slow-hot corner with VDD at its maximum, where the specification holds vddl_min to 360 mV and tpd to 25 ns. The two supplies move independently, and VDD high with VDDL low gives the cross-coupled PMOS the most drive against the pull-down.

The delays run from A at 50 % of VDDL to X at 50 % of VDD, and tpd is the larger edge. Static power is the power from VDD, VDDL and the input source at the operating point with A held low and held high, and we report the mean. A state in which X does not follow A is reported as a failure rather than as leakage. vddl_min is the lowest VDDL at which X is within 10 % of each rail at the end of each half period, found by bisection between 100 mV and VDD to 5 mV. The column "settled" also asks that N reach within 10 % of each rail by then, so that the next edge starts from a finished state.

## Results of the chosen size

| figure | typ_1p20V_25C | slow_1p08V_125C | slow_125C_1p32V | limit |
|---|---|---|---|---|
| tpd_lh | 4.38 ns | 5.92 ns | 7.86 ns | |
| tpd_hl | 13.95 ns | 20.48 ns | 20.52 ns | |
| tpd | 13.95 ns | 20.48 ns | 20.52 ns | 25 ns at each, goal 5 ns at typ |
| static power, A low | 263 pW | 1543 pW | 2227 pW | |
| static power, A high | 298 pW | 1862 pW | 2559 pW | |
| static power, mean | 281 pW | 1702 pW | 2393 pW | 1000 pW at typ, goal 220 pW |
| vddl_min | 371 mV | 326 mV | 338 mV | 400 mV at typ, 360 mV at each slow point, goal 300 mV at typ |

Every specified limit is met, the VDD-max point included, so the VDD-max rows did not call for a new size. The three goals are not met: tpd is 14 ns, the static power is 281 pW and vddl_min at typ is 371 mV.

## Power-up

`run.sh powerup` holds VDDL and A at 0 V, ramps VDD from 0 V to 1.20 V in 10 us at 25 C, and reads X at 100 us with 0.1 pF on it.

| MOS corner | X at 100 us |
|---|---|
| tt | 0.0 mV |
| ss | 0.0 mV |
| ff | 0.0 mV |
| sf | 0.0 mV |
| fs | 0.0 mV |

X settles low at every MOS corner, below 1 uV in each run, so this size meets the power-up goal of 108 mV in the schematic run. With VDDL at 0 V, MN1 and MN2 are both off, and the latch falls to the side that the larger leakage of MN2 (4.50 um against 3.60 um for MN1) pulls down. N goes low, MP1 lifts NB to VDD, and the output inverter holds X at 0 V. A copy of the deck with a 100 ns ramp, run by hand at tt, ss and sf, gave the same state. The balance rests on the MN1 to MN2 ratio, so a resize that evens them must rerun this table. The plan reports a simulated DCVS that settles high at tt, ss and sf. We did not run that circuit, and this size does not behave so.

## Sizes tried

Every size keeps MP1 and MP2 at 0.15/2.00 um (except size4), MNO at 0.90 um and all other L at 0.13 um.

| size | MPI | MNI | MN1 | MN2 | MP1, MP2 W/L | MPO |
|---|---|---|---|---|---|---|
| size1 | 0.57 | 0.45 | 3.60 | 3.60 | 0.15/2.00 | 2.00 |
| size2 | 0.57 | 0.45 | 3.60 | 3.60 | 0.15/2.00 | 1.00 |
| size3 | 0.57 | 0.45 | 5.40 | 5.40 | 0.15/2.00 | 1.00 |
| size4 | 0.57 | 0.45 | 5.40 | 5.40 | 0.15/1.00 | 1.00 |
| size5 | 1.71 | 0.45 | 3.60 | 3.60 | 0.15/2.00 | 1.00 |
| size6 | 1.71 | 0.45 | 3.60 | 5.40 | 0.15/2.00 | 1.00 |
| size7 | 1.71 | 0.30 | 3.60 | 5.40 | 0.15/2.00 | 1.00 |
| size8 | 1.71 | 0.90 | 3.60 | 5.40 | 0.15/2.00 | 1.00 |
| size9 | 1.71 | 0.90 | 2.70 | 5.40 | 0.15/2.00 | 1.00 |
| size10 | 2.28 | 0.90 | 3.60 | 5.40 | 0.15/2.00 | 1.00 |
| size11 | 2.28 | 0.64 | 3.60 | 4.50 | 0.15/2.00 | 1.00 |
| size12 | 2.85 | 0.64 | 3.60 | 5.40 | 0.15/2.00 | 1.00 |
| chosen | 2.85 | 0.64 | 3.60 | 4.50 | 0.15/2.00 | 1.00 |

Widths are in um. The figures at typ_1p20V_25C follow.

| size | tpd_lh (ns) | tpd_hl (ns) | static, mean (pW) | vddl_min (mV) | settled |
|---|---|---|---|---|---|
| size1 | 3.98 | 34.78 | 274 | 392 | yes |
| size2 | 4.37 | 33.99 | 245 | 392 | yes |
| size3 | 2.80 | 36.97 | 365 | 388 | yes |
| size4 | 3.58 | 38.18 | 353 | 392 | yes |
| size5 | 4.38 | 18.71 | 248 | 379 | yes |
| size6 | 4.39 | 16.79 | 308 | 371 | yes |
| size7 | 4.39 | 14.60 | 308 | 371 | yes |
| size8 | 4.38 | 17.30 | 309 | 371 | yes |
| size9 | 9.81 | 16.87 | 284 | 388 | yes |
| size10 | 4.38 | 14.97 | 311 | 371 | yes |
| size11 | 4.38 | 15.18 | 279 | 371 | yes |
| size12 | 4.39 | 13.47 | 312 | 371 | yes |
| chosen | 4.38 | 13.95 | 281 | 371 | yes |

The figures at slow_1p08V_125C follow.

| size | tpd_lh (ns) | tpd_hl (ns) | static, mean (pW) | vddl_min (mV) | settled |
|---|---|---|---|---|---|
| size1 | 4.83 | 49.38 | 1630 | 364 | yes |
| size2 | 5.73 | 48.17 | 1423 | 360 | yes |
| size3 | 3.84 | 42.64 | 2245 | 307 | yes |
| size4 | 4.67 | 46.66 | 2244 | 360 | yes |
| size5 | 5.92 | 26.15 | 1465 | 337 | yes |
| size6 | 5.92 | 20.27 | 1877 | 330 | yes |
| size7 | 5.92 | 14.55 | 1878 | 334 | no |
| size8 | 5.93 | 25.42 | 1883 | 326 | yes |
| size9 | 11.09 | 24.74 | 1708 | 345 | yes |
| size10 | 5.93 | 22.17 | 1902 | 326 | yes |
| size11 | 5.92 | 22.25 | 1683 | 326 | yes |
| size12 | 5.92 | 19.27 | 1918 | 330 | yes |
| chosen | 5.92 | 20.48 | 1702 | 326 | yes |

The figures at slow_125C_1p32V, with VDD at 1.32 V, follow.

| size | tpd_lh (ns) | tpd_hl (ns) | static, mean (pW) | vddl_min (mV) | settled |
|---|---|---|---|---|---|
| size1 | fail | fail | 2344 | 367 | no |
| size2 | 3.95 | fail | 2033 | 367 | no |
| size3 | 3.82 | 41.20 | 3189 | 314 | yes |
| size4 | 5.31 | 50.91 | 3182 | 367 | no |
| size5 | 7.81 | 28.12 | 2075 | 348 | yes |
| size6 | 7.94 | 18.79 | 2655 | 343 | no |
| size7 | 7.98 | 11.66 | 2657 | 348 | no |
| size8 | 7.78 | 25.48 | 2660 | 338 | yes |
| size9 | 26.52 | 24.69 | 2413 | 357 | yes |
| size10 | 7.80 | 21.99 | 2680 | 338 | yes |
| size11 | 7.83 | 22.45 | 2373 | 338 | yes |
| size12 | 7.92 | 18.50 | 2697 | 338 | yes |
| chosen | 7.86 | 20.52 | 2393 | 338 | yes |

With VDD at 1.32 V the cross-coupled PMOS gain drive that the subthreshold pull-down lacks. size1, size2 and size4, each with a single island finger or a short PMOS, then miss a rail at 0.36 V, and their vddl_min rises to 367 mV. The chosen size keeps 22 mV below the 360 mV row there.

## Why this size

The falling edge of X sets tpd. When A falls, MPI has to lift AN to VDDL before MN2 can pull N down against MP2, and only then can MP1 lift NB. MN2 runs in subthreshold, so each few tens of millivolts that AN lacks cost it a large share of its current, and a single island finger of MPI left tpd_hl near 35 ns at typ and over 40 ns at slow whatever the width of the pull-down pair (size2 to size4). Five island fingers bring tpd_hl to 20.5 ns at slow, which leaves about 18 % of the limit for the wiring that extraction adds, where four fingers (size11) leave 11 %.

MNI looks like a free delay knob but is not. When A rises, the Miller coupling of the rising N through MN2 holds AN up, and a small MNI leaves MN2 half on for most of the half period. size7 shows the fastest tpd_hl at slow only because N had not reached VDD before the next edge, so its delay depends on the data history. MNI at 0.64 um lets N settle at both corners.

MP1 and MP2 at the minimum W and the longest L allowed keep the contention that MN1 and MN2 must win small. Halving L (size4) made tpd_lh, tpd_hl and vddl_min all worse. At typ with 0.5 V on the drain, an NMOS with 0.40 V on its gate gives about 0.66 uA per um against 2.8 uA from one such PMOS, so MN1 needs several um. MN1 at 2.70 um (size9) more than doubled tpd_lh, so we keep 3.60 um. MN2 at 5.40 um instead of 4.50 um (size12) gains 1.2 ns at slow for 31 pW more leakage at typ, so we keep 4.50 um. A 2.00 um MPO (size1) gained 0.4 ns on the rising edge, lost 0.8 ns on the falling one and added 29 pW, so MPO is one 1.00 um finger.

The goals are out of reach for this topology at this area. The leakage is set by the off pull-down width, about 30 pW per um of NMOS at 1.20 V, and vddl_min at typ stays near 370 mV for every size that also meets tpd.

## Slow cold corner

At slow_1p08V_m40C with VDDL 0.36 V and a 100 kHz input, the chosen size does not convert. X stays below 5 nV through both halves of the period and N never rises. With A held high the operating point keeps X low and draws 41 nW through MN1 fighting MP1, so the run reports no static figure for that state. The bisection finds that the cell converts at this corner only from VDDL 479 mV up. No size in the tables above converted at 0.36 V, and their vddl_min at this corner lay between 464 and 494 mV. This matches the plan, which specifies this cell at typ_1p20V_25C and slow_1p08V_125C only.

## Run

The figures of the first three corners come from one `run.sh sweep` with ngspice-45 on 2026-12-19. The slow_125C_1p32V column and the power-up table come from a second `run.sh sweep` and a `run.sh powerup`, both with ngspice-45 on 2026-12-19, after the VDD-max corner was added to the deck. The second sweep repeated the other corners' figures of the chosen size unchanged.

## After extraction

The schematic has one device per line, so the deck above simulated MN1 and MN2 as single 3.60 and 4.50 um devices and gave them neither junction nor wiring capacitance. The layout folds them into 0.90 um fingers, and in subthreshold a narrow finger carries less current per um than a wide device. On the extracted netlist the shifter bench gives tpd_hl 27.6 ns at typ and 42.3 ns at slow, both over the 25 ns row, and the cell does not convert at slow with VDD 1.32 V, where X reaches 0.76 V. Without its wiring capacitors the extracted netlist still gives tpd_hl 31.2 ns at slow, against 20.5 ns on the schematic, so the devices as drawn cost more than the wiring, which adds the remaining 11 ns. Junction capacitance hardly moves the delay: without the area and perimeter terms the netlist gives 43.2 ns.

`extracted.sh` runs the shifter bench on the extracted netlist as drawn and with sizes edited in it, at the three points of the specification. Widening every pull-down finger is the edit that the floorplan could take most easily. The table is its run with ngspice-45 on 2026-12-20, on the netlist that `make extract` wrote at the characterisation commit.

| variant | corner | tpd_lh (ns) | tpd_hl (ns) | static (pW) | vddl_min (mV) |
|---|---|---|---|---|---|
| drawn | typ | 15.73 | 27.61 | 208.7 | 393.8 |
| drawn | slow | 20.14 | 42.28 | 1178.9 | 358.6 |
| drawn | slow, VDD 1.32 V | does not convert | | | |
| drawn, no wiring capacitors | typ | 11.25 | 20.87 | 208.7 | 389.1 |
| drawn, no wiring capacitors | slow | 14.46 | 31.16 | 1178.9 | 350.2 |
| drawn, no wiring capacitors | slow, VDD 1.32 V | 36.28 | 38.90 | 1647.1 | 358.4 |
| drawn, no junction terms | slow | 20.71 | 43.16 | 1179.5 | 358.6 |
| MP1, MP2 at L 1 um | every point | does not convert | | | |
| MP1, MP2 at L 3 um | typ | 8.55 | 25.69 | 221.0 | 379.7 |
| MP1, MP2 at L 3 um | slow | 11.97 | 39.74 | 1181.8 | 354.4 |
| MP1, MP2 at L 3 um | slow, VDD 1.32 V | 20.01 | 42.31 | 1656.6 | 350.6 |
| pull-down fingers 1.2 um | typ | 6.29 | 20.60 | 258.5 | 379.7 |
| pull-down fingers 1.2 um | slow | 8.88 | 30.79 | 1531.4 | 345.9 |
| pull-down fingers 1.2 um | slow, VDD 1.32 V | 13.60 | 32.11 | 2144.7 | 348.0 |
| pull-down fingers 1.5 um | typ | 4.40 | 19.22 | 312.4 | 370.3 |
| pull-down fingers 1.5 um | slow | 6.31 | 27.61 | 1913.8 | 320.6 |
| pull-down fingers 1.5 um | slow, VDD 1.32 V | 7.18 | 26.96 | 2684.4 | 332.6 |
| fingers 1.5 um, L 3 um | slow | 5.87 | 31.31 | 1916.8 | 312.2 |
| output inverter halved | slow | 21.66 | 42.85 | 1016.6 | 358.6 |
| fingers 1.5 um, output halved | slow | 7.37 | 28.09 | 1751.4 | 329.1 |
| fingers 1.5 um, output 0.3 um | slow | 8.76 | 28.54 | 1687.9 | 333.3 |

Wider pull-down fingers restore conversion at VDD 1.32 V and bring tpd_lh back near the schematic's, but tpd_hl stays between 27 and 32 ns at slow. The falling edge of X waits for NB to rise through MP1, 0.15 um wide and 2 um long, and neither a longer MP1 nor a lighter output inverter shortens that wait enough. None of these edits meets the delay row, so the cell needs a new sizing, found on a model of the layout rather than on the schematic, and a new floorplan. Until then the delay and VDD-max rows of the specification stay on the pending list with these figures.
