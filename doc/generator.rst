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

The build asks one question: does the cell fit at the committed width,
under the committed rlimit and seed? ``sat`` builds the cell, and ``unsat``
or ``unknown`` fails it with the cell, the width and the limit. A placement
that overruns a row fails with the same question before z3 is asked. A
second, staged question asks for two access points on every pin and lists
the pins that miss. ``make widths`` asks the same question at the committed
width and each narrower one, and the narrowest ``sat`` is what we commit.

Each build writes a record of its answer, ``build/cells/CELL.json``, with
the width, seed, rlimit, result, rlimit used, seconds and z3 version, and
prints the rlimit used and the seconds. The test of a library cell's
committed width reads that record, and fails where there is none or where it
differs from the generator input or the installed z3, so that CI asks each
cell's question once. The same test still asks one site less, which the
placement refuses for both shifters before z3 is asked.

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

==================  ========  ===========  =============  ===========
case                target    committed    kit cell       kit width
==================  ========  ===========  =============  ===========
inverter            4 sites   3 sites      sg13g2_inv_1   3 sites
nand2               5 sites   5 sites      sg13g2_nand2_1 4 sites
inverter4           7 sites   6 sites      sg13g2_inv_4   6 sites
==================  ========  ===========  =============  ===========

The NAND misses the kit's width by one site. The kit runs one poly line
through both of a gate's devices, and the model gives each row's devices a
gate contact of their own.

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
sg13g2_dlhq_1, with an rlimit of 500 million.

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
28 sites (13.44 um, 50.80 um2), two sites less than the 0.13 um cell, with
an rlimit of 600 million.
