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
whole wire width, so that no neck or notch forms. Poly keeps Gat.d from every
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

The sized netlist (*chb_lsup_dcvs_1 sizing*) has 19 fingers, five of them in
the VDDL island. We asked the model about the floorplans below, each with
seed 1, on 2026-12-19, with the model of this page. The first group kept MN1
and MN2 together in the band over the island, and every width from 26 to 34
sites came back ``unsat`` within 25 million of a 400 million rlimit, or
``unknown`` at that limit. Two causes showed in unsat cores. MN2 folded by
default into four fingers of 1.125 um, whose gate contact then had no room
under the VDD rail, and nine NMOS columns over the island left too few
heights for the trunks of N, NB, VSS, A and AN. With MN2 in five fingers
under the VDDH PMOS and MNI and MN1 over the island, the model answered
``sat``.

==================================================  =====  ========  ================
floorplan                                           sites  answer    rlimit used
==================================================  =====  ========  ================
MNI MN1 MN2 over the island, MNO right              26-34  unsat or  up to 400 million
                                                           unknown
MNI MN1 over the island, MN2 MNO under the VDDH     40     sat       289 million
same                                                38     sat       229 million
same                                                36     sat       285 million
same                                                34     sat       365 million
same                                                32     sat       206 million
same                                                28     sat       367 million
same                                                27     sat       243 million
same                                                26     placement overruns the lower right row
==================================================  =====  ========  ================

The rows from 40 to 32 sites came from the model before two later changes
(Metal2 a whole Mn.b above the VSS edge, and the VDDH tap's end off the site
grid). The 28 and 27-site rows come from the final model, the 27-site one
from ``python3 -m cellgen.widths``, which also found 26 sites too narrow for
the placement. We commit 27 sites (12.96 um, 49.0 um2), against 7.26 um2 for
sg13g2_buf_1 and 30.84 um2 for sg13g2_dlhq_1, with an rlimit of 500 million,
of which the build's solve uses 242.5 million. The cell is 1.6 times the area of
sg13g2_dlhq_1, against an estimate of under 30 sites in the plan. The island
and its two 1.80 um margins set most of it.

chb_lsup_wcm_1
--------------

The sized netlist (*chb_lsup_wcm_1 sizing*) has 20 fingers, five of them in
the VDDL island, and follows the rows of chb_lsup_dcvs_1: MNI and MN1 over
the island, MN2 and MNO under the VDDH PMOS, MPO and MP1 in the upper PMOS
row and MP3 and MP2, which share S, in the lower one. Its short PMOS stand
in both PMOS rows at once, so the lower row must start clear of the upper
row's columns. We asked the model with seed 1, on 2026-12-20, with the
model of this page. Widths that the placement refused are not asked.

=================================================  =====  ===========================  ================
lower PMOS row offset, lower right row offset      sites  answer                       rlimit used
=================================================  =====  ===========================  ================
1.60 um, 1.80 um                                   27-40  unsat                        under 60 million
3.00 um, 1.80 um                                   34     unknown                      500 million
2.60 um, 1.80 um or 2.60 um                        32     unsat                        under 75 million
3.20 um, 2.60 um                                   32     unsat                        45 million
3.20 um, 1.80 um                                   32     sat                          555 million
3.80 um, 1.80 um                                   32     sat                          190 million
3.80 um, 2.60 um                                   32     sat                          456 million
3.40 to 3.80 um, 1.80 um                           31     sat                          338 to 435 million
3.40 um, 1.80 um                                   30     sat                          473 million
3.30 um, 1.80 um                                   30     sat                          330 million
3.50 um or 3.80 um, 1.80 um                        30     placement overruns the lower
                                                          PMOS row
=================================================  =====  ===========================  ================

Swapping the two PMOS rows, or moving MP1 down beside MP2, put actives of
different rows nearer than Act.b, which the placement refuses. We commit
30 sites (14.40 um, 54.4 um2) with the lower PMOS row at 3.30 um and an
rlimit of 600 million, of which the build's solve uses 329 million. The staged
query gives A 3 access points and X 2. At 29 sites the lower PMOS row
would have to start at 2.75 um or less, where the offsets that we asked at
32 sites were already unsat.

