Cell generator
==============

``cellgen`` turns a cell's hand-written CDL and its generator input
(``cells/CELL/CELL.toml``) into a GDS and a LEF in the kit's CoreSite row.
``python3 -m cellgen.build CELL`` is what ``make`` runs for each cell.

Placement
---------

Devices fold into equal fingers no taller than their row. Each row holds its
fingers in the order that the generator input gives, with the flips it
gives (a leading ``-``), from the row's first legal edge plus the row's
offset. Neighbouring fingers share a contact column when their facing nets
are equal, and otherwise keep the Act.b break. Contact columns follow each
other at the contacted pitch on the 5 nm grid, 0.51 um for a 0.13 um gate,
so a contacted finger costs what it costs in sg13g2_inv_4. A node between
two fingers that no other terminal uses, such as the middle of a NAND's
stack, stays plain diffusion. A row may ask for fewer contacts per column
than fit (``contacts``), placed at one end of the column (``contact_side``),
which leaves the rest of the finger free for Metal1 to cross. The rows are
in *Row template*.

Routing
-------

z3 answers the rest. Each device's fingers in a row share a poly bar, above
or below the row, and one gate contact, which may sit off the bar at the end
of a short poly stub. Each net has up to two Metal1 trunks by default
(``trunks`` raises it per net). A trunk lies at any height on the 5 nm grid,
except a pin's first trunk, which lies on a track. It is 0.21 um wide where
a Via1 lands on it and may be 0.16 um wide where none does. A later trunk
joins an earlier one by a Metal1 jog or by a Metal2 link with two vias. A
terminal reaches a trunk with its own strip or by a Metal2 drop. VDD and VSS
terminals may reach their rail with their strip, and VDDL terminals may drop
on Metal2 straight into the VDDL foot, which with the stripe is VDDL's rail.

A generator input may join devices on one gate net into a gate line
(``gate_lines``), whose fingers share one poly network and one gate contact.
Devices of one row share a bar above or below the row, as the fingers of one
device do. Devices of two rows share a bar in the band between the rows, and
each finger's poly runs across to it, as a kit cell runs one poly line through
the NMOS and the PMOS of an input. The bar and the contact keep Gat.d from
every finger in the chains of both rows. The fingers of a line from its two
rows may overlap each other in part inside the bar, and no other pair of
shapes is excused from Gat.b.

A net that the generator input lists under ``metal2_trunks`` may lay any
trunk but a pin's first on Metal2, Mn.a wide. Its terminals reach such a
trunk by their drops alone, and a drop or link meets it on Metal2 with no
via at that end, running on to the trunk's far edge. A rail net keeps its
trunks on Metal1. A cell whose nets must cross the VDDL island, where the
island's contact columns leave Metal1 little room, needs this. A net that is
not listed gets the same constraints as before, so the cells drawn before
keep their layouts.

Every pair of shapes on Metal1, Metal2 and GatPoly keeps its rule's spacing
(M1.e next to the rails), unless the two are of one net and overlap across a
whole wire width, so that no neck or notch forms. Two trunks of one net that
merge side by side stay within 0.30 um together (M1.e.w), because a wider
line asks M1.e of every trunk that runs more than 1 um beside it. The resized
chb_lsup_dcvs_1 first came back with two X trunks merged 0.325 um wide and
the A trunk 0.21 um below them, which the kit's deck flagged. A strip stays
within the rails' outer edges. The same build had drawn one strip 0.19 um
past the VSS rail, where signoff's abutment array put it beside the mirrored
row's Metal1. Poly keeps Gat.d from every
active but the one it gates, gate contacts keep Cnt.b from each other, and
Via1 on one net keep V1.b. Metal1 and poly keep half a spacing from the
cell's sides, and Metal2 keeps Mn.b from the sides and half of Mn.b from the
rails' centre lines, so that any neighbour and the mirrored row may abut.

Committed routes
----------------

The generator input commits the routing as well as the placement, under a
table ``[routes.NET]`` for each net that has trunks. ``trunks`` lists the
net's Metal1 trunks in order. A pin's first trunk names its ``track`` and
is wide, and any other trunk says whether it is ``wide``, that is wide
enough to carry a via, and whether it lies on ``metal2``. Every trunk after the first joins an earlier one,
named by its index, by a Metal1 ``jog`` or a Metal2 ``link``. On VSS, VDD
and VDDL the rail, or the VDDL foot, stands before the listed trunks and is
named ``rail`` or ``foot``. ``reach`` says how each terminal reaches its net,
``strip N`` by its own Metal1 strip onto trunk N and ``drop N`` by a Metal2
drop. A terminal is named by its finger and side, such as ``MN1_2.d`` for
the drain column of MN1's third finger (a column that two fingers share
takes the left one's name), by its gate group, such as ``MN1.g`` or
``MNA+MPA.g`` for a gate line, or as
``tie``. ``access`` lists a pin's access points as site columns on its first
trunk. The heights and extents of trunks, strips, pads and links are left to
z3. The search writes the table, and a layout engineer may edit it. From the
inverter case:

.. code-block:: toml

   [routes.Y]
   access = [2]
   trunks = [{track = 5}, {wide = false, jog = 0}]
   reach = {"MP.d" = "strip 0", "MN.d" = "strip 1"}

   [routes.VSS]
   trunks = []
   reach = {"MN.s" = "strip rail"}

The build asks one question: does the cell fit at the committed width, with
its committed routes and access points, under the committed rlimit and seed?
``sat`` builds the cell. ``unsat`` or ``unknown`` fails it with the cell,
the width and the limit, and after ``unsat`` the build asks again with each
committed choice as an assumption and names the first that the answer rests
on, such as ``routes.A.access[4]``. An input that names a missing net,
terminal or trunk, a track beyond the row or a column outside the cell fails
before z3 is asked, as does a placement that overruns a row. A pin committed
with fewer than two access points is a listed miss.

``python3 -m cellgen.routes CELL --write`` (``make routes``) is the
design-time search. It asks the model at the committed width with the
routes free, under the generator input's ``search_rlimit``, then asks for two
access points on every pin, and writes the answer's routes into the
generator input below a marker line, replacing the routes that it wrote
before. ``make widths`` asks the free model at the committed width and at
each narrower one, and the narrowest ``sat`` is what we commit before the
routes are searched at it.

A planted fault that resizes a device must still build against the committed
routes, so that its build asks a small question. The generator input of
such a cell states the finger count of the device (``fingers``), so that
the resized device keeps its terminals, and keeps its fingers narrow enough
that the resized width still fits the row. We chose this over letting the
fault's build search the routes freely, which would cost minutes of z3 in
CI.

Each build writes a record of its answer, ``build/cells/CELL.json``, with
the width, seed, rlimit, whether the routes were committed, the result,
rlimit used, seconds and z3 version, and prints the rlimit used and the
seconds. The test of a library cell's committed width reads that record, and
fails where there is none, where it differs from the generator input or the
installed z3, where the routes were not committed, or where the rlimit used
passes 20 million. So CI asks each cell's question once. The same test asks
one site less with the routes free, as the search asks it, because the
committed access columns need not exist in a narrower cell. The placement
refuses both shifters at one site less before z3 is asked.

Writer and views
----------------

The writer draws the solved shapes on the kit's layers together with the
row frame of *Row template*: rails, the substrate tap with a contact every
site, the VDDH NWell, tap and PMOS pSD, and for a shifter the VDDL island,
its tie and its pSD. The island's pSD reaches down to the tap's pSD, because
pSD.i asks 0.30 um past the island's gates. Pins are the whole Metal1 of each
signal net on 8/2, the rails for VDD and VSS, and the VDDL stripe and foot on
10/2, each with a label on its text layer. The LEF has the cell's ports in
CDL order, and OBS for all other Metal1 and Metal2. Its first line names the
generator and the z3 version, and it holds no date, so that a rebuild gives
the same text.

Test cases against the kit
--------------------------

The cases in ``tests/cases`` have the device widths of the kit cells named
below, from the kit's CDL. Each committed width solves ``sat`` in a test, and
one site less fails with the question. The widths come from ``make widths``
runs on 2026-12-19 with the committed seed and rlimit. The issue that asked
for this work gave sg13g2_inv_1 as 1.92 um, sg13g2_nand2_1 as 2.40 um and
sg13g2_inv_4 as 3.36 um. The kit's LEF gives 1.44, 1.92 and 2.88 um, and
the table uses the LEF.

==================  ========  ===========  ==============  ===========
case                target    committed    kit cell        kit width
==================  ========  ===========  ==============  ===========
inverter            4 sites   3 sites      sg13g2_inv_1    3 sites
nand2               5 sites   5 sites      sg13g2_nand2_1  4 sites
inverter4           7 sites   6 sites      sg13g2_inv_4    6 sites
==================  ========  ===========  ==============  ===========

The NAND misses the kit's width by one site, since each row's devices get a
gate contact of their own. With a gate line for each input and one contact a
column in the PMOS row, the same devices fit the kit's 4 sites with two
access points on every pin and no marker from the kit's deck, and not 3
sites. A test asks both questions.

chb_lsup_dcvs_1
---------------

The cell was first sized with every gate at 0.13 um and drawn at 27 sites.
That floorplan search is in commit 087936e. The resized netlist
(*chb_lsup_dcvs_1 sizing*) has 18 fingers, five of them in the VDDL island,
with 0.20 um pull-downs, a 1 um MP1 and a 2 um MP2. We asked the model about
the floorplans below with seed 1 on 2026-12-20. The rows above the line came
from the model before the trunk and strip rules of *Routing*, the last row
from the model of this page.

==========================================================  =====  =========================  ============
floorplan                                                   sites  answer                     rlimit used
==========================================================  =====  =========================  ============
as drawn at 27 sites, lower PMOS row at 1.52 um             27     placement overruns the     --
                                                                   lower PMOS row
as drawn, lower PMOS row at 1.35 um                         27     sat                        262 million
as drawn, lower PMOS row at 1.02 um                         27     sat                        306 million
as drawn, lower PMOS row at 0.87 um                         26     MPO and MP2 nearer than    --
                                                                   Act.b
MPO in two fingers, lower PMOS row at 0 or 0.87 um          26     sat                        331 and 187
                                                                                              million
MPO in two fingers, MNO over the island, MN2 alone under    26     sat                        179 million
the VDDH PMOS, lower PMOS row at 0
same, lower PMOS row at 0 or 0.30 um                        25     sat                        248 and 258
                                                                                              million
same                                                        24     placement overruns the     --
                                                                   lower right row
----------------------------------------------------------  -----  -------------------------  ------------
same, lower PMOS row at 0.30 um                             25     sat                        238 million
==========================================================  =====  =========================  ============

With MPO in two fingers of 0.50 um, MP2's 0.15 um finger runs beneath MPO
and MP1, and with MNO over the island MN2's four fingers alone set the lower
right row. We commit 25 sites (12.00 um, 45.36 um2), two sites less than the
0.13 um cell, against 7.26 um2 for sg13g2_buf_1 and 30.84 um2 for
sg13g2_dlhq_1. The search of its routes at that width
(``make routes``, seed 1) used 238 million of its ``search_rlimit`` of 500
million, as the free build had, and found access points A 2 and X 7. With
those routes committed, the build's question uses 7.7 million of its rlimit
of 20 million, in 7 s on one core beside another build, where the free
question took 405 s. The committed routes drew a different layout from the
free build's, and both configurations' checks pass on it.

chb_lsup_wcm_1
--------------

The cell was first sized with every gate at 0.13 um and drawn at 30 sites
(commit 087936e has that search). The resized netlist (*chb_lsup_wcm_1
sizing*) has 14 fingers, five of them in the island: its pull-downs are one
finger each, at 0.30 and 0.50 um. MNI and MN1 stand over the island, MN2 and
MNO under the VDDH PMOS. We asked the model with seed 1 on 2026-12-20, above
the line with the model before the trunk and strip rules of *Routing*.

==================================================================  =====  =========================  ============
floorplan                                                           sites  answer                     rlimit used
==================================================================  =====  =========================  ============
the 30-site rows, lower PMOS row at 2.50 um                         30     sat                        189 million
PMOS rows stacked, MPO in two fingers and MP2 in three, 36 orders   26     unsat                      under 8 million
and offsets
MPO and MP1 share VDD above, MP3 and MP2 share S below, at 1.70 um  29     sat                        667 million
MPO and MP1 share VDD above, MP2 and MP3 share S below, at 1.70 um  28     sat                        315 million
same                                                                27     placement overruns the     --
                                                                           lower PMOS row
------------------------------------------------------------------  -----  -------------------------  ------------
MPO and MP1 share VDD above, MP2 and MP3 share S below, at 1.70 um  28     sat                        452 million
==================================================================  =====  =========================  ============

We did not look into why the stacked PMOS rows are unsat. Each count of
rlimit used includes the staged access query, which runs after the decision
question under its own limit, so the 29-site answer could use more than the
600 million that bounds each question. We commit
28 sites (13.44 um, 50.80 um2), two sites less than the 0.13 um cell. The
search of its routes used 452 million of its ``search_rlimit`` of 600
million and found access points A 2 and X 4. With those routes committed,
the build's question uses 7.8 million of 20 million, in 8 s, where the free
question took 874 s on this machine and 467 s in CI on two cores.

chb_lsup_lk_1
-------------

The cell is not drawn yet. Its schematic (*chb_lsup_lk_1 sizing*) has 20
devices and 42 fingers, 16 of them in the VDDL island, and 13 signal nets.
We asked the free model
about the floorplans below with seed 1 on 2026-12-20 and 2026-12-21, through
a script outside the repository that builds the model from a generator input
and asks the decision question alone. Every floorplan keeps the VDDH PMOS in
one chain (MP5, MP1, MPO, MP2, MP6) and the island in two (MPI, MP4 and MP7,
then MPS and MP3), except the first, whose island is one chain that starts
with MP7.

============================================================  ============  =================  ==========================
floorplan                                                     sites         answer             rlimit used
============================================================  ============  =================  ==========================
the first draft: N1 stack and hysteresis branch over the      44            unsat              33 million
island, MPI in nine fingers, MN1 to MN3 in four
every NMOS but the N2 stack over the island in one chain,     45, 48, 52    unsat              20, 146 and 129 million
one contact a column at the top of that row
hysteresis branch over the island, both stacks right of it    58            unsat              37 million
N1 stack over the island, the rest right of it                49, 50, 53    unsat              253, 170 and 236 million
every NMOS right of the island, none over it                  72            unsat              989 million
the second floorplan with ten nets free to use Metal2         45, 48        unsat              37 and 60 million
trunks
the same, every gate over the island above its row and the    45, 48, 51    unsat              233, 84 and 149 million
contacts at the bottom
every NMOS right of the island with ten nets free to use      68, 70        unknown            3 billion, the limit
Metal2 trunks
------------------------------------------------------------  ------------  -----------------  --------------------------
gate lines for MPI and MP4 with MNI and MN4 over them, for    48, 52        unsat              71 and 50 million
MPS and MP3, and for each stack, every NMOS but the N2
stack over the island, two offsets of that row
gate lines, the N2 stack, MNO and the hysteresis branch in    52, 54        unsat              25 to 79 million
the row over the island, which ends short of MP7, in two
orders, the N1 stack right of the island, contacts at the
bottom or the top of the row over the island
the same with up to four trunks a net                         54            unsat              629 million
gate lines, every NMOS right of the island                    68            unknown            800 million, the limit
same                                                          72            unsat              636 million
same, the NMOS contacts at the top of their row               72            unsat              241 million
same with a pad reach of three sites, up to four trunks a     72            unknown            800 million, the limit
net, or nine nets free to use Metal2 trunks, each alone
============================================================  ============  =================  ==========================

The two questions with ten Metal2 nets ran for 8382 and 8278 s on one core
each. The rows below the second line ask the model of this page with gate
lines (*Routing*), on 2026-12-21. Their lines give A two or three gate
contacts instead of seven and the N2 stack one instead of three.

The questions that we asked of reduced cells, with devices taken out of a
floorplan, mislead in two ways. A net left with one terminal draws a lone
strip that the whole cell never draws, and the reduced set of MPI, MNI and
MN1 to MN3 over the island, unsat with it, answered sat without it. The
devices that stay also move along their rows, so a reduced cell asks about
another placement. We therefore no longer take the reduced answers, such
as the island and the VDDH PMOS with MNI, MNS and MN4, for the cause. On the
72-site floorplan with gate lines, the
question without any spacing rule answered sat in 10 million, with the
poly spacing alone sat in 13 million, and with the Metal1 and poly spacing
but not the Metal2 spacing unsat in 589 million. With the Metal1 spacing
alone, with the Metal2 spacing alone, or without the poly spacing, it ran
out at 600 million. The answer needs the Metal1 spacing, since the poly
spacing alone leaves the cell sat, and we have not found which pairs it
rests on, so the cell stands on the pending list. From the second row on,
MN1 to MN3 are 2.49 um wide and fold into three fingers each.
