Row template
============

Our cells sit in the kit's CoreSite rows, 0.48 um sites in 3.78 um rows that
alternate R0 and MX. The generator computes every value below from the kit's
DRC rule file or from the kit's own cells (``cellgen/template.py``), so this
page records them with the rule that sets each. chb_lsup_dcvs_1, built on
this template, is clean in the kit's deck and in signoff's abutment check
with the kit's neighbours.

Kit neighbour envelope
----------------------

The generator measures the kit's GDS over all CoreSite cells of the LEF
(``cellgen/envelope.py``). A test compares its result with this table.

=====================================  ========  ===================================
quantity                               value     cells that set it
=====================================  ========  ===================================
CoreSite cells                         84
NWell overhang past a side             0.30 um   sg13g2_dlhq_1, sg13g2_slgcp_1
lowest NWell edge                      1.595 um  sg13g2_dlhq_1
pSD overhang past a side               0.30 um   sg13g2_ebufn_2, sg13g2_slgcp_1
=====================================  ========  ===================================

Shared with the kit
-------------------

The rails, the substrate tap, the VDDH NWell and tap, and the PMOS pSD band
follow the kit's cells: Metal1 rails 0.44 um wide on y = 0 and y = 3.78, tap
Activ from y = -0.15 to 0.15 under pSD from -0.18 to 0.18, VDDH NWell from
y = 1.75 to 4.17, and PMOS pSD from y = 1.76 to 3.60.

The VDDL island
---------------

===========================  ==============  =============================================
item                         value           set by
===========================  ==============  =============================================
island top                   1.59 um         NW.b1 (1.80 um) below the mirrored row's NWell at 3.39 um
island bottom                0.40 um         NW.f gives 0.39 um above the tap; 0.40 um keeps the plan's PMOS band
island left edge             2.10 um min     NWell overhang 0.30 um plus NW.b1
island PMOS active           0.71 to 1.28    NW.c (0.31 um) inside the island
VDDL stripe                  track 6         x = 2.88 um over the tie; track 5 leaves the tie's NW.e 0.09 um short of 2.10 um
VDDH NWell left edge         island + 1.80   NW.b1
foot reach past the island   0.91 um         half of NW.b1, so that facing feet overlap
===========================  ==============  =============================================

A cell with an island carries its VDDH NWell across its whole width, 0.24 um
past both sides, from y = 3.39 um up, the height where the mirrored row's
NWell begins. Without that band the well's left edge stood inside the row.
With the resized chb_lsup_dcvs_1, signoff's abutment array then put a
neighbour's well edge 0.05 um from it across the VDD rail (NW.b), and a
neighbour's N+ tap 0.145 um from it (NW.d). The band keeps NW.b1 from the
island top and NW.d from the upper NMOS row, and it overlaps the well of any
kit cell in the row above, as the kit's own cells do.

Device rows
-----------

Fingers sit in rows whose heights come from the well and implant rules. A
row's fingers stand on its lower edge or hang from its upper one, as the
table says. Contact columns follow each other at the contacted pitch, Cnt.a
plus Cnt.f on both sides of the gate (0.51 um for a 0.13 um gate, as in
sg13g2_inv_4), on the 5 nm grid and not on the tracks.

=============  ======  ===========  ===========  ======  ======================================================
row            kind    y from (um)  y to (um)    stands  set by
=============  ======  ===========  ===========  ======  ======================================================
lower          NMOS    0.48         1.44         bottom  pSD.j from the tap pSD, NW.d below the VDDH NWell
lower_left     NMOS    0.48         1.44         bottom  as lower, left of the island, NW.d from it
lower_right    NMOS    0.48         1.44         bottom  as lower, right of the island, and under the VDDH PMOS
island         PMOS    0.71         1.28         bottom  NW.c inside the island
upper          NMOS    1.90         3.08         bottom  NW.d from the island and from the mirrored row's NWell
vddh           PMOS    2.06         3.30         top     NW.c inside the VDDH NWell, pSD.i inside the PMOS pSD
vddh_low       PMOS    2.06         3.30         bottom  as vddh, for a second PMOS row under the first
=============  ======  ===========  ===========  ======  ======================================================

An NMOS row keeps clear of a neighbour's NWell (0.30 um past its side from
y = 1.595 um, NW.d) and pSD (in the PMOS band, pSD.d), measured in every
direction as the deck measures them. The lower row's NMOS of 0.74 um
therefore start 0.105 um from a side, and the upper row's 0.61 um. A PMOS
starts 0.11 um from a side, because the pSD reaches 0.07 um past the side
and pSD.c asks 0.18 um.

Tracks and pins
---------------

Vertical tracks lie on x = 0.48k and horizontal tracks on y = 0.42k. Only
pins keep to them. A pin's trunk lies on a track from 2 to 7, where it keeps
M1.e (0.22 um, the rule for wide metal such as the rails) from both rails,
and its access points are the crossings with x = 0.48k where a Via1 and its
Metal2 pad fit. Other trunks may lie at any height on the 5 nm grid between
0.545 and 3.235 um. A trunk is 0.21 um wide, so that a Via1 fits on it with
V1.c, and a Via1 takes 0.29 um of Metal1 along its wire after V1.c1.
Metal2 keeps Mn.b from the cell's sides and half of Mn.b from the rails'
centre lines, so that no via on a rail meets the mirrored row's.
