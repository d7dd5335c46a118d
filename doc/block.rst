Reference row block
===================

``block/refrow`` places and routes chb_lsup_dcvs_1 among kit cells, so that
signoff's routed check can judge the reference cell in a real block. Four
shifters take the block's VDDL inputs ``a[3:0]``, and each drives an
sg13g2_dlhq_1 latch, whose NWell overhang is the kit's widest. The latches
open on ``gate`` and drive ``q[3:0]``. ``make block`` builds it with
OpenROAD-flow-scripts on the ihp-sg13g2 platform, from scratch each time,
into ``build/block/refrow``, and ``signoff/chb_ref.toml`` points its
``[routed]`` section at the final database and GDS there.

Flow
----

The netlist is structural Verilog and goes to the flow as written, without
synthesis. Our LEF and Liberty come from ``lef/`` and ``lib/``, and our GDS
from the build. The die is 57.60 by 22.68 um, and the core, four rows of
48.00 um, starts at (4.80, 3.78), on both track grids and on a row boundary.

=============================  ===============================================================
step                           what the block does there
=============================  ===============================================================
tracks (``block/tracks.tcl``)  vertical layers on x = 0.48k and horizontal layers on y = 0.42k
                               from the die origin, which the core origin shares
floorplan                      ``block/shifter_column.tcl`` fences the shifters in an exclusive
                               region over the core's first 12.00 um, one a row, and fixes the
                               cell that each drives right beside the column in the same row
power (``block/pdn.tcl``)      VDD and VSS on the kit's Metal1 rails, joined by Metal4 stripes
                               that start 2.4 um past the column, with pins on Metal4
after detailed placement       ``block/post_place.tcl`` fixes the shifters and draws VDDL
                               (``block/vddl_straps.tcl``)
fill                           sg13g2_fill_1 and sg13g2_fill_2 only, since the kit's decap
                               cells break M1.b in the kit's deck
=============================  ===============================================================

No stripe enters the column, because a via stack on the VSS rail there would
land on a shifter's VDDL foot. VDDL never touches the rails. Each shifter
gets a Metal3 strap across its width on the horizontal track nearest the
middle of its Metal2 VDDL stripe, with a Via2 onto the stripe. A Metal4 spine
two tracks to the right of the stripes joins the straps through Via3 and is
the block's VDDL pin at the die's lower edge. The flow's buffering, resizing
and tie repair stay off, and the shifters and their nets are marked
``dont_touch``, so the netlist keeps its cells. The flow adds its own clock
buffers on ``gate`` and output buffers on ``q``.

Results
-------

These come from ``make block-flow`` and
``signoff run signoff/chb_ref.toml`` on the working tree of the commit that
resized chb_lsup_dcvs_1 to 25 sites, on a machine with 8 cores.

===========================  ====================================================
item                         value
===========================  ====================================================
die                          57.60 by 22.68 um
cells                        4 chb_lsup_dcvs_1, 4 sg13g2_dlhq_1, 4 sg13g2_buf_1,
                             3 sg13g2_buf_2, 102 fill cells
flow wall time               12 s
routed check                 DRC clean in the kit's deck, LVS 144 devices match
===========================  ====================================================

The fault ``tests/faults/vddl_strap_dropped.patch`` leaves out the strap of
the shifter in the bottom row, whose VDDL foot meets no other shifter's, and
the routed LVS finds the open. A strap left out in the second or third row
goes unseen, because facing feet of the shifters in those two rows join
their VDDL across the shared VSS rail, as the template means them to.

Pin access
----------

``make pinaccess`` compares the detailed router's access points on our cells
with the independent checker's, into ``reports/pin_access_block.md``. The
router keeps one set of points for each orientation in which the block
places a cell, so the checker's points are taken in both. They agree on X,
with 14 points. On A the router finds 6 points to the checker's 4: in each
orientation it adds one at x = 5.28 um, on the crossings at y = 1.68 and
2.10 um, where the checker finds no room for the via and its pad. We have
not found which of the two is right there.
