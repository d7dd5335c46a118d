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

Each table point is two ngspice transients, one for each edge of the input.
Each starts from the operating point with the input held low or high, so
that the cell starts settled, and a straight ramp whose 20 to 80 % time is
the point's slew takes the input to the other rail, into a capacitor on the
output. The delays run from 50 % of the input's swing to 50 % of VDD, and
the slews from 20 to 80 % of VDD, as in the kit's libraries. The same run
gives the supplies' energy and the charge into the input during its ramp.
The load's C V^2 comes off the energy of the run in which the output rises,
and leakage off both, so the rise and fall powers add up to what signoff's
arcs check counts. Leakage is the power from VDD and VDDL at the operating
point with the input held low and held high. A cell may be inverting, as the
kit's inverter is in the test below, and its delays then run from each input
edge to the opposite output edge.

The tables hold for these straight ramps. A VDDL gate's edge approaches its
rail slowly, and our shifters switch near the top of A's swing. With such a
gate driving A, the delay is therefore longer than the table gives at the
same slew, and STA and the Verilog model are optimistic.

Each run lasts two periods of the corner's event rate past the ramp. An
earlier method took both edges in one run, the second after a window of two
periods. chb_lsup_wcm_1's mirror settles over microseconds at the typical
corner, and that run put its falling delay at 2.30 ns slew and 23.4 fF 4 %
under signoff's, which starts settled. It read 6.88 ns after 200 ns of
settling, 7.05 ns after 1 us and 7.14 ns after 5 us. At slow_1p08V_m40C the
mirror takes tens of microseconds to settle. An edge that follows soon after
the one before is therefore much faster than the library, which gives the
settled delay, and a data-to-req margin through this cell cannot be taken
from the library at that corner.

The input capacitance is the charge into the pin during its own ramp, over
the swing, as the kit's tables take it. Counted over the whole half, it also
held the Miller charge that the output's later edge pushes back through the
gate, which put the kit's inverter 38 to 54 % over the kit's figure.
signoff's arcs check counts the whole run, so chb_lsup_dcvs_1's figure
stands on the pending list (see below).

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
in full. The points of one input slew run in turn in one ngspice session,
kept open in pipe mode, so that the kit's models load once for them. The
sessions go to a pool of as many workers as the cores that the process may
use, each single-threaded in its own folder, with the seed fixed at 1, and
the corners go through their steps side by side, so that no worker waits
while a corner finishes. *CI time* gives each stage's time on two cores. A run that ngspice fails, that prints an error, or
that lacks a figure stops the characterisation, and no library is written.

The specify block takes each edge's delay at 0.1 pF and at the measured
driver's slew, interpolated in the typical tables as a timer would. Since
those tables hold for straight ramps, the specify block is optimistic for a
shifter that a VDDL gate drives, as STA is.

Time step
---------

Every edge that a run measures, the input's ramp and the output's edge,
must hold at least fifty of ngspice's time points between its 20 % and 80 %
crossings, and the run counts them. The step is fine on those edges and
coarse elsewhere. ngspice has no step of its own for part of a run, but it
takes a time point at every corner of a PWL source, so a fine region is a
row of ticks, the corners of a PWL source held at 0 V on a node of its own.
ngspice also restarts its step at each such breakpoint and takes about four
points a tick.

Each half of a point runs in two passes. A coarse run, with gear
integration and a truncation error tolerance (``trtol``) of 1, finds the
output's 20 % and 80 % crossings. The fine run puts fifteen ticks on the
20 to 80 % part of each edge, over the input's ramp and over the output's
edge with half its span on each side, and runs with a ``trtol`` of 0.01
and a largest step of a fiftieth of the run. On one edge at each corner
that we tried, that gave 70 to 79 points. Where an edge still has fewer
than fifty, the run is made again with 62.5 ticks on that edge, and an edge still short after two such runs
fails the point, which names it. Along a row, the points of one slew, the
output's edges at two loads give the next load's edge on a straight line,
and that load skips its coarse run, as long as it lies no further past the
last load than twice the step between the two. A line that misses the edge
leaves it short of points, which costs one more fine run and no accuracy.
ngspice prints six digits, so each time leaves the deck as a difference of
two nearby times.

Outside the edges the tolerance of 0.01 keeps the integration accurate.
Without ticks, ngspice's default of 7 with a 0.2 ns largest step left 2 to
6 points on chb_lsup_wcm_1's output edges at the typical corner, with a
0.0186 ns input slew into 1 fF, and put its falling output transition
9.5 % over a run with a 1 ps step.

The method is sound where a run with every step ten times finer gives the
same figures. ``tests/test_char_accuracy.py`` runs each shifter at each of
its corners, at the smallest and the largest slew of its committed table,
into 1 fF, where the output's edges are fastest, once as ``char`` runs it
and once with the largest step, the truncation error tolerance and every
tick spacing ten times smaller. It asks for delays and transitions within
1 % and each run's energy within 2 %. On the 20 cases of the two shifters,
run on the working tree of the two-pass change, the largest differences were
0.025 % in delay, 0.076 % in transition and 0.078 % in energy. A case that
missed would stay in as an expected failure on the pending list, and none
does. Against the libraries of the method before, with a ``trtol`` of 0.001
everywhere and a second run only for an edge short of points, no table value
of either shifter moved by more than 0.15 %.

Two runs of ``taskset -c 2,3 python3 -m char signoff/chb.toml`` with the
method before took 182 and 206 s, and one with the two passes took 110 s, because a fine run with a
tolerance of 0.001 everywhere held about twice the points, and more than half
of the cold corner's halves needed a second run all the same. The first method of
all had one run per point with its largest step at a thousandth of the
window but never over 1 ns, which left 0.2 ns at the typical corner. On the
kit's inverter at 0.33 ns input slew and 1 fF that step gave output
transitions 2.4 to 3.8 times the kit's.

The kit's inverter
------------------

``tests/test_char_kit.py`` extracts sg13g2_inv_1 from the kit's GDS with
Magic at test time, gives its devices ``pre_layout=0`` as signoff's
extraction does, and characterises A to Y at the typical corner on nine
points of the kit's grid, slew and load indices 1, 4 and 7. The extraction
holds coupling capacitances and no resistance. The aim is a median error of
5 % and a worst of 15 % for each quantity. These figures come from that
test on the working tree of the characteriser accuracy change.

=================  ============  ===========
quantity           median        worst
=================  ============  ===========
cell_rise          4.5 %         8.8 %
cell_fall          6.9 %         10.9 %
rise_transition    4.9 %         13.4 %
fall_transition    6.6 %         18.1 %
=================  ============  ===========

Our figures lie under the kit's where the output's edge and the input's
ramp take about as long (indices 4 and 4, 7 and 7) and over it at the
slowest input into 1 fF. The kit's input waveform is not a straight ramp,
which would give this pattern, but we have not shown that. The mean of the
nine points' input capacitance is 8.7 % under the kit's rise_capacitance
and 6.4 % under its fall_capacitance. The medians of cell_fall and
fall_transition, the two worst fall_transition points and both
capacitances miss the aim. Each stays in the test as an expected failure
and on the pending list with its figure.

chb_lsup_dcvs_1
---------------

These figures come from ``python3 -m char signoff/chb_ref.toml`` and from
``signoff run signoff/chb_ref.toml`` on the working tree of the committed
routes change, on a machine with 8 cores, after the cell was redrawn from
its committed routes.

=================  ==============================  ============================  ==========================================
corner             VDDL driver slew, rise / fall   A's index                     points added where a table bent
=================  ==============================  ============================  ==========================================
typ_1p20V_25C      7.96 / 13.11 ns                 0.0186 to 26.23 ns            slew 14.33 ns
slow_1p08V_125C    12.45 / 24.33 ns                0.0186 to 48.67 ns            slews 6.81 and 25.26 ns
=================  ==============================  ============================  ==========================================

The characterisation ran 39 sessions in 119 s on 8 workers. signoff's arcs
check passed every delay, slew, energy and leakage item at both corners.
Its largest difference from our tables was 0.99 %, the falling slew at
typ_1p20V_25C (519 ps in the table, 524 ps in its run), and the energies
agreed within 0.9 %. It fails the input capacitance at typ_1p20V_25C, 12.1
fF in the Liberty against 17.6 to 17.8 fF in its runs, a factor of 1.47,
because it counts the charge of the whole run, and that item stands on the
pending list with a reason that starts with ``tool:``. At slow_1p08V_125C
the factor, 12.4 against 15.6 to 17.5 fF, stays inside its bound of 1.35.
Before the input capacitance was taken over the ramp alone, the library
gave 18.7 fF at typ_1p20V_25C and 18.3 fF at slow_1p08V_125C, so the figure
fell by 35 % and 32 %, the redrawn layout included. The 27-site cell's
library, with every gate at 0.13 um, is in commit 087936e.

chb_lsup_wcm_1
--------------

These figures come from ``python3 -m char signoff/chb.toml`` and ``signoff
run signoff/chb.toml`` on the same working tree and machine. On two cores,
``taskset -c 4,5 python3 -m char signoff/chb.toml --workers 2`` took 266 s
on the layout before the committed routes.

=================  ==============================  ============================  ================================
corner             VDDL driver slew, rise / fall   A's index                     points added where a table bent
=================  ==============================  ============================  ================================
typ_1p20V_25C      7.60 / 12.37 ns                 0.0186 to 24.74 ns            slew 13.58 ns
slow_1p08V_125C    11.25 / 23.12 ns                0.0186 to 46.24 ns            slew 24.10 ns
slow_1p08V_m40C    1851 / 3049 ns                  0.0186 to 6099 ns             slews 254.9 and 2116 ns
=================  ==============================  ============================  ================================

The characterisation ran 58 sessions in 110 s on 8 workers, most of it at
the cold corner. signoff's arcs check passed every item at the three
corners. Its largest difference at a grid point was 0.71 %, the rising slew
at slow_1p08V_125C (3509 ps in the table, 3534 ps in its run). The former
method's was 4.0 %, the falling delay at typ_1p20V_25C, which the unsettled
start had shortened. Our rise plus fall energies are 7 to 18 % above
signoff's, because our run also holds the mirror's slow settling after the
output has switched, which signoff's shorter run leaves out, and they stand
inside the check's bound. The input capacitance fell from 14.4 to 11.1 fF at
typ_1p20V_25C (22 %), from 14.0 to 11.0 fF at slow_1p08V_125C (21 %) and
from 13.1 to 9.8 fF at slow_1p08V_m40C (25 %), the redrawn layout included,
and it lies inside the range of signoff's runs at every corner. The falling
delays of the former layout grew by up to 5.8 % at typ_1p20V_25C and 7.1 %
at slow_1p08V_m40C when each edge began to start settled.

The shifter bench
-----------------

``benches/shifter.py`` is a signoff ``[[bench]]`` with ``command`` and
``cell``. It prints the plan's figures, from tpd_lh_ns to power_up_mv, at
each corner and at the VDD-max point, with VDD, VDDL and the input rate taken
from the corner. A square wave on A with 2 ns edges drives the cell, whose
output carries 0.1 pF, and the figures come from the second period.
vddl_min_mv bisects the input level between 0 V and VDD in a fixed number of
steps, 8 at 1.2 V, which leaves 4.7 mV. cap_a_ff counts the charge into A over each
half period, the Miller charge included, so it lies above the Liberty's
input capacitance, which counts the ramp alone. The bench runs on the kit's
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
