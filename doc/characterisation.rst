Characterisation
================

``char`` characterises the netlists that ``signoff extract`` writes, with the
kit's ngspice models at each corner of a configuration, and writes one
Liberty library per corner. ``make`` runs it after the build, and
``make lib`` copies its libraries into ``lib/`` and writes each Verilog
model's specify block from the typical one. signoff's arcs check simulates
the same netlists again, so a library that drifts from them fails there.

Method
------

Each table point is one ngspice transient. A straight ramp, whose 20 to 80 %
time is the point's slew, takes the input up and then down, into a capacitor
on the output. The delays run from 50 % of the input's swing to 50 % of VDD,
and the slews from 20 to 80 % of VDD, as in the kit's libraries. The same run
gives the supplies' energy on each edge and the charge into the input. The
load's C V^2 comes off the rising edge's energy, and leakage off both, so the
rise and fall powers add up to what signoff's arcs check counts. Leakage is
the power from VDD and VDDL at the operating point with the input held low
and held high.

The loads are the kit's seven, from 0.001 to 0.3 pF. An input on VDDL gets
its own slews at each corner, because a VDDL gate's edges are far slower than
the kit's grid (design review R6). Two sg13g2_inv_1 in a row on VDDL drive
the cell's input, the first from a ramp of the kit's slowest grid slew, and
the slower of the second's two edges sets the index. Seven points run from
the kit's fastest slew, 0.0186 ns, to twice that measured slew, evenly on a
log scale.

After the 7 by 7 grid, ``char`` simulates the midpoint of each interval
along each axis, at the least, middle and greatest value of the other axis.
Where a delay or slew table misses its midpoint by more than 5 % and by more
than 2 ps, the midpoint joins the index and its row or column is simulated
in full. Every run has its own single-threaded ngspice, with ``nproc``
workers each in its own folder and the seed fixed at 1. A run that ngspice
fails, that prints an error, or that lacks a figure stops the
characterisation, and no library is written.

The specify block takes each edge's delay at 0.1 pF and at the measured
driver's slew, interpolated in the typical tables as a timer would.

A point's window runs two periods of the corner's event rate past each input
ramp, so that every node settles, and its largest time step is a thousandth
of the window but never over 1 ns. At the cold corner the window is tens of
microseconds while the output's edges take some 30 ns, and a coarser step
put one added point 7.8 % off signoff's run.

chb_lsup_dcvs_1
---------------

These figures come from ``python3 -m char signoff/chb_ref.toml`` and from
``signoff run signoff/chb_ref.toml`` on the working tree that became the
commit of the 25-site cell, on a machine with 8 cores.

=================  ==============================  ============================  ==========================================
corner             VDDL driver slew, rise / fall   A's index                     points added where a table bent
=================  ==============================  ============================  ==========================================
typ_1p20V_25C      7.79 / 12.80 ns                 0.0186 to 25.59 ns            slews 0.378, 1.26, 4.20 and 14.01 ns,
                                                                                 load 0.004837 pF
slow_1p08V_125C    12.22 / 24.30 ns                0.0186 to 48.59 ns            slews 6.80 and 25.22 ns, load 0.004837 pF
=================  ==============================  ============================  ==========================================

The characterisation made 236 ngspice runs in 50 s on 8 workers, beside
other runs. signoff's arcs check passed every item at both corners. Its
largest difference from our tables was 0.85 %, the falling slew at
typ_1p20V_25C (1186 ps in the table, 1176 ps in its run). Delays agreed
within 0.3 %, the energies within 0.7 % and leakage within 0.1 %, and the
input capacitance lay inside the range of signoff's runs at both corners. The 27-site cell's library, with every gate at
0.13 um, is in commit 087936e.

chb_lsup_wcm_1
--------------

These figures come from ``python3 -m char signoff/chb.toml`` and from
``signoff run signoff/chb.toml`` on the working tree that became the commit
of the 28-site cell, on a machine with 8 cores.

=================  ==============================  ============================  ================================
corner             VDDL driver slew, rise / fall   A's index                     points added where a table bent
=================  ==============================  ============================  ================================
typ_1p20V_25C      7.47 / 12.80 ns                 0.0186 to 25.6 ns             slew 14.02 ns
slow_1p08V_125C    11.16 / 25.53 ns                0.0186 to 51.05 ns            slew 26.39 ns
slow_1p08V_m40C    1812 / 3254 ns                  0.0186 to 6508 ns             slews 267.6 and 2246 ns
=================  ==============================  ============================  ================================

The characterisation made 289 ngspice runs in 358 s on 8 workers, beside a
sizing sweep on six of them, most of the time at the cold corner. signoff's
arcs check passed every item at the three corners. Its largest difference at
a grid point was 4.0 %, the falling delay at typ_1p20V_25C with a 2.30 ns
input slew and 23.4 fF (6877 ps in the table, 7164 ps in its run), where
the 30-site cell's largest was 0.5 %. The other delays and slews agreed
within 1.9 %. Leakage agreed within 0.8 %, and the input capacitance lay
inside the range of signoff's runs at typ and slow-hot and 6 % over their
highest value at the cold corner. Our rise plus fall energies are 6 to 14 % above
signoff's, because our window also holds the mirror's slow settling after
the output has switched, which signoff's shorter window leaves out. Both
stand inside the check's bounds, the falling delay closest to its bound.

The shifter bench
-----------------

``benches/shifter.py`` is a signoff ``[[bench]]`` with ``command`` and
``cell``. It prints the plan's figures, from tpd_lh_ns to power_up_mv, at
each corner and at the VDD-max point, with VDD, VDDL and the input rate taken
from the corner. A square wave on A with 2 ns edges drives the cell, whose
output carries 0.1 pF, and the figures come from the second period.
vddl_min_mv bisects the input level between 0 V and VDD in a fixed number of
steps, 8 at 1.2 V, which leaves 4.7 mV. The bench runs on the kit's
sg13g2_buf_1 and sg13g2_dlhq_1 too, with their input at VDD, and the
datasheets put them side by side.

``tests/test_bench.py`` checks each kind of figure against model cells made
of ideal elements, whose figures follow by hand.

=======================  =========================================================  ==============
figure                   model                                                      hand value
=======================  =========================================================  ==============
tpd_lh_ns, tpd_hl_ns     delay lines of 5 and 2 ns, joined so that either edge      5 and 2 ns,
                         is the slow one                                            both orders
static power             1 GOhm on VDD, 2 GOhm across VDDL                          1520 pW
energy_fj                switched 10 fF inside and the 0.1 pF load                  79.2 fJ
energy_internal_fj       the same                                                   7.2 fJ
cap_a_ff                 5 fF on A                                                  5 fF
vddl_min_mv              switches at a fixed 0.25 V                                 250 to 255 mV
power_up_mv              divider of 1 and 3 MOhm from VDD                           900 mV
=======================  =========================================================  ==============

One case stays as a listed miss. The switch model with 100 ohm switches
has edges of about 11 ps, which fall between the bench's time points, 25 ps
apart at 10 MHz, and its energy reads 15 % low. The model in the table uses
10 kOhm switches, whose edges take about 1 ns, as a shifter's do.

On the first sizing's schematic of chb_lsup_dcvs_1 at the typical corner,
the bench's delays and static powers agree within 0.01 ns and 1 pW with the
decks that the first sizing used, which have their own sources, time step
and measures. ``tests/test_bench.py`` runs both on that schematic, kept with
the decks in ``tests/cases/bench``.
