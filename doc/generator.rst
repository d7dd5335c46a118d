Cell generator
==============

``cellgen`` turns a cell's hand-written CDL and its generator input into a
layout in the kit's CoreSite row. The rule table, the kit neighbour envelope,
the row template, the CDL reader and the z3 model are written. The GDS
writer, the LEF writer, the DRC loop (``make drc``) and the width search
(``make widths``) are not, and signoff/pending lists them.

Model
-----

Devices fold into equal fingers no taller than their row. Each row holds its
fingers in the order that the generator input gives, packed from the row's
first legal column on the 0.48 um grid. Fingers share a contact column when
their facing nets are equal and otherwise keep the Act.b break. Fingers of
one device share a poly strap and a single gate contact.

Every net has up to two Metal1 trunks on the 0.42 um tracks, joined by a
Metal2 link. A terminal reaches a trunk directly, when its strip or gate pad
lies on the trunk's track, or by a Metal2 drop. Supply terminals reach their
rail by a Metal1 strip or join a supply trunk that reaches it. Every pair of
shapes on Metal1, Metal2 and GatPoly keeps its rule's spacing unless the two
are of one net and face each other, and poly keeps Gat.d from every active
but its own.

The build asks one question: does the cell fit at the committed width, under
the committed rlimit and seed? ``sat`` builds the cell, and ``unsat`` or
``unknown`` fails it with the cell, the width and the limit. A second,
staged question asks for two access points on every pin and lists the pins
that miss.

Status of chb_lsup_dcvs_1
-------------------------

The sized netlist (cells/chb_lsup_dcvs_1/sizing) has 21 fingers, five of
them in the VDDL island. In this session we asked the model about floorplans
with MPI in the island, MNI in the lower left row, MN2, MN1 and MNO in the
lower right row and MP1, MP2 and MPO in the VDDH row, each question with seed
1 and an rlimit of 400 million. The table gives the answers. The offset is
the number of columns that the VDDH row starts after its first legal column.

=========================================  ======  =====  ======  ==============
lower right row, VDDH row                  offset  sites  answer  rlimit used
=========================================  ======  =====  ======  ==============
MN2 MN1 MNO, MP1 MP2 MPO                   1       44     unsat
MN2 MN1 MNO, MP1 MP2 MPO                   1       45     unsat   7.8 million
MN2 MN1 MNO, MP1 MP2 MPO                   3       46     unsat   8.2 million
MN2 MN1 MNO, MP1 MP2 MPO                   3       47     unsat   8.6 million
MN2 MN1 MNO, MP1 MP2 MPO                   5       48     sat     11.5 million
MN2 MN1 MNO, MP1 MP2 MPO                   7       51     unsat
MN2 MN1 MNO, MP1 MP2 MPO                   9       53     sat
MN1 MN2 MNO, MP1 MP2 MPO                   1       44     unsat
MN2 MN1 MNO, MPO MP2 MP1                   1       44     unsat
=========================================  ======  =====  ======  ==============

Where the VDDH row lies over most of the lower right row, the unsat cores
name Metal1 trunks of A, N and NB that must cross the strips and gate pads
of both rows, where only track 4 is free. Rows of NMOS above the island fail
on poly, because the island's gate pads on track 4 sit under them. The first
floorplan that fits is 48 sites wide (23.04 um), against 7.26 um2 for
sg13g2_buf_1 and 30.84 um2 for sg13g2_dlhq_1. Its generator input is not
committed yet, because the writer that would turn the answer into a layout
is not written. More routing room between the rows, or Metal1 jogs in the
trunks, should bring the width down.
