CI time
=======

CI has 60 minutes on two cores. ``make`` and ``make test`` print a line with
the time at the start and end of each stage (``stage NAME start`` and
``stage NAME end``), and ``.ci/run`` does the same around its installs, so a
CI log gives each stage's wall time.

Stages of one run
-----------------

These times come from ``taskset -c 0,1 .ci/run`` on a clean clone of commit
9172a29, on a machine whose other cores ran other work. The run took 1051 s
and exited 0, with both configurations SIGNOFF OPEN on pending rows alone.
The commit before the committed routes, 8cb36bc, took 2231 s in the same way,
and the commit of the committed routes, dc00cdb, took 1030 s.

============================================  ==========  =====================================
stage                                         seconds     what it runs
============================================  ==========  =====================================
install                                       6           apt and pip, both already cached
build chb_lsup_dcvs_1 and chb_lsup_wcm_1      17          side by side, one core each
extraction, both configurations               4           ``signoff extract``
characterisation of ``signoff/chb_ref.toml``  147         one cell at two corners
characterisation of ``signoff/chb.toml``      168         one cell at three corners
reference row block                           77          OpenROAD-flow-scripts
unit tests                                    218         of which about 130 s is the test
                                                          against ten times finer steps
pin access                                    under 1
sign-off of ``signoff/chb_ref.toml``          251         faults 112 s, a cell rebuild and a
                                                          block flow
sign-off of ``signoff/chb.toml``              163         faults 18 s, a cell rebuild
============================================  ==========  =====================================

Characterisation of ``signoff/chb.toml`` took 168 s, over the 150 s that we
aim at for one shifter at three corners. It stands on the pending list.

Projection for the whole library
--------------------------------

The plan has twelve cells and the channelbridge block. We project each
stage from its measured cost per unit, on two cores, with each cell
characterised at the corners of its configuration. A shifter arc costs about
60 s a corner, the mean of the two configurations above (73 s at two
corners, 56 s at three). We count the C-elements, the mutex and the latch
controller by their arcs (three for chb_celem_r_1, two for chb_acelem_1, four
for chb_mutex_1, three for chb_latchctl_1) at the same cost, although their
edges are faster, because a point's cost is set by the number of its runs
more than by its window, and chb_lscelem_1 by its two inputs. The accuracy
test runs on the shifters alone, 20 cell corners against today's 5. The sign-off of one cell took 163 s and of the
reference cell with its block fault 251 s. No stage of the channelbridge
block has run yet, so its figures are the reference row's, doubled.

==================================  =====================================  ============
stage                               basis                                  minutes
==================================  =====================================  ============
install                             as measured                            0.1
builds                              17 s a cell, two at a time              1.7
extraction                          2 s a configuration                    0.1
characterisation                    60 s an arc and corner, 62 of them     62
blocks                              77 s and twice that                    3.9
unit tests                          as measured, and 6.5 s for each of      10
                                    60 more cases of the accuracy test
sign-off                            163 s a cell, 251 s the reference      33
total                                                                      111
==================================  =====================================  ============

The whole library would take about 111 minutes, almost twice the budget.
Characterisation alone would take more than the 60 minutes. The measured
cost of a run is about 0.4 s at the warm corners and 0.5 s at the cold one,
and most of the cold corner's points need a second run for an edge that the
first run left short of fifty time points, so fewer runs per point, rather
than shorter ones, is where the time lies.
