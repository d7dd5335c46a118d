Row template
============

Our cells sit in the kit's CoreSite rows, 0.48 um sites in 3.78 um rows that
alternate R0 and MX. The generator computes every value below from the kit's
DRC rule file or from the kit's own cells (``cellgen/template.py``), so this
page records them with the rule that sets each. The DRC runs that show each
value clean come with the first generated cell, which is not built yet.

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

===========================  ============  =============================================
item                         value         set by
===========================  ============  =============================================
island top                   1.59 um       NW.b1 (1.80 um) below the mirrored row's NWell at 3.39 um
island bottom                0.40 um       NW.f gives 0.39 um above the tap; 0.40 um keeps the plan's PMOS band
island left edge             2.10 um min   NWell overhang 0.30 um plus NW.b1
island PMOS active           0.71 to 1.28  NW.c (0.31 um) inside the island
VDDL stripe                  track 6       x = 2.88 um over the tie; track 5 leaves the tie's NW.e 0.09 um short of 2.10 um
VDDH NWell left edge         island + 1.80 NW.b1
foot reach past the island   0.91 um       half of NW.b1, so that facing feet overlap
===========================  ============  =============================================

Device rows
-----------

Gates take their contact on a track outside the active. Cnt.e (0.14 um)
from the active to the contact sets the row edges next to those tracks.

=============  ======  ===========  ===========  ==========================================
row            kind    y from (um)  y to (um)    set by
=============  ======  ===========  ===========  ==========================================
lower rows     NMOS    0.48         1.44         pSD.j from the tap pSD, NW.d below the VDDH NWell
island         PMOS    0.71         1.28         NW.c inside the island
upper          NMOS    1.90         2.72         NW.d above the island, Cnt.e to contacts on tracks 4 and 7
vddh           PMOS    2.32         3.30         Cnt.e to contacts on track 5, pSD.i inside the PMOS pSD
=============  ======  ===========  ===========  ==========================================

Tracks and pins
---------------

Vertical tracks lie on x = 0.48k and horizontal tracks on y = 0.42k. A Metal1
via pad keeps M1.b from both rails only on tracks 2 to 7, so tracks 1 and 8
carry no routing. A Via1 pad is 0.29 um along its wire and 0.21 um across,
after V1.c and V1.c1. Gate contact pads are 0.29 by 0.32 um, which meets M1.d
(0.09 um2) on its own.
