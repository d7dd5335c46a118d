CI time
=======

CI has 60 minutes on two cores. ``make`` and ``make test`` print a line with
the time at the start and end of each stage (``stage NAME start`` and
``stage NAME end``), and ``.ci/run`` does the same around its installs, so a
CI log gives each stage's wall time.

Stages of one run
-----------------

These times come from ``taskset -c 0,1 .ci/run`` with an empty ``HOME`` on a
clean clone of commit f675a4e, on a machine whose other cores ran other
work. The run took 998 s and exited 0, with both configurations SIGNOFF OPEN
on pending rows alone. Earlier runs of the same kind took 2231 s at 8cb36bc,
before the committed routes, and 1051 s at 9172a29, before the two-pass
characterisation (*Characterisation*, Time step).

============================================  ==========  =====================================
stage                                         seconds     what it runs
============================================  ==========  =====================================
install                                       8           apt and pip, both already cached
build chb_lsup_dcvs_1 and chb_lsup_wcm_1      19 and 23   side by side, one core each
extraction, both configurations               4           ``signoff extract``
characterisation of ``signoff/chb_ref.toml``  109         one cell at two corners
characterisation of ``signoff/chb.toml``      123         one cell at three corners
reference row block                           82          OpenROAD-flow-scripts
unit tests                                    231         with the test against ten times
                                                          finer steps, about 5 s a case
pin access                                    under 1
sign-off of ``signoff/chb_ref.toml``          274         faults 119 s, a cell rebuild and a
                                                          block flow
sign-off of ``signoff/chb.toml``              143         faults 16 s, a cell rebuild
============================================  ==========  =====================================

Characterisation of ``signoff/chb.toml`` took 123 s, under the 150 s that we
aim at for one shifter at three corners. Two runs of the method before on
this machine's cores 2 and 3 took 182 and 206 s, so the aim leaves room for
about a fifth of the run-to-run spread that we have seen.

Projection for the whole library
--------------------------------

The plan has twelve cells and the channelbridge block. We project each
stage from its measured cost per unit, on two cores, with each cell
characterised at the corners of its configuration. A shifter arc costs about
48 s a corner, the mean of the two configurations above (55 s at two
corners, 41 s at three). We count the C-elements, the mutex and the latch
controller by their arcs (three for chb_celem_r_1, two for chb_acelem_1, four
for chb_mutex_1, three for chb_latchctl_1) at the same cost, although their
edges are faster, because a point's cost is set by the number of its runs
more than by its window, and chb_lscelem_1 by its two inputs. The accuracy
test runs on the shifters alone, 20 cell corners against today's 5. The
sign-off of one cell took 143 s and of the reference cell with its block
fault 274 s. No stage of the channelbridge block has run yet, so its figures
are the reference row's, doubled.

==================================  =====================================  ============
stage                               basis                                  minutes
==================================  =====================================  ============
install                             as measured                            0.1
builds                              21 s a cell, two at a time              2.1
extraction                          2 s a configuration                    0.1
characterisation                    48 s an arc and corner, 62 of them     49.6
blocks                              82 s and twice that                    4.1
unit tests                          as measured, and 5 s for each of       8.8
                                    60 more cases of the accuracy test
sign-off                            143 s a cell, 274 s the reference      30.8
total                                                                      95.6
==================================  =====================================  ============

The whole library would take about 96 minutes, more than half as much again
as the budget, and characterisation alone would take about 50 of the 60
minutes. On two cores of this machine a fine run cost about 0.3 s for
chb_lsup_wcm_1 and 0.45 s for chb_lsup_dcvs_1, and a coarse run 0.11 to
0.18 s. Each point needs two halves, and more than half of the halves still
need their coarse run, because a row's first two loads and the probes of a
bend have no line to draw an edge from.
