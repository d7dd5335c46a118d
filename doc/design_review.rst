Design review
=============

Three reviewers read the plan, *channelbridge architecture*, before any design work, and reported only faults that they could show with a failing case. Their merged findings, R1 to R10, are in *Design review of the architecture*, and the plan was fixed before the first cell was drawn. This table is the project's copy. For each finding it names the test or run in this repository that covers it, and the part of the work that brings that test where it does not exist yet.

The parts are the generator issue (the generator, chb_lsup_dcvs_1 and its sign-off configuration), the characterisation issue (Liberty and the benches), the reference row block issue (``block/refrow``), and the later cells. At the time of writing, no layout has been built, so none of the checks named below has run on one. The sign-off configuration ``signoff/chb_ref.toml`` and the ``Makefile`` are in place, so the drawn checks run as soon as the generator writes the cell and its LEF is committed.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A shifter abutting its own mirror image across the VSS rail has its VDDL island 0.80 um from the other one. The deck sees two nets and flags NW.b1, and no single-row island can move far enough while still holding a PMOS.
     - high
     - The VDDL foot, a Metal2 strip along the VSS edge that joins facing islands into one net, with its ends on the site pattern that the plan fixes.
     - signoff's abutment check on chb_lsup_dcvs_1, which stacks the cell on itself across both rails. It is configured in ``signoff/chb_ref.toml`` and runs once the generator issue builds the cell.
   * - R2
     - Some kit cells, sg13g2_dlhq_1 among them, reach further past their sides with NWell than the typical kit cell. An island placed for the typical overhang fails NW.b1 beside them, and signoff's default neighbours would not show it.
     - high
     - The island keeps 2.10 um from both sides, the template follows the envelope of all CoreSite cells of the kit, and the abutment check names the worst neighbours.
     - ``library.abuts`` in ``signoff/chb_ref.toml`` lists the three default neighbours and sg13g2_dlhq_1, sg13g2_slgcp_1, sg13g2_o21ai_1 and sg13g2_nor2b_1, because the list replaces the defaults. A generator test compares the computed envelope with the row template document (generator issue). The routed check on the reference row covers the block (reference row block issue).
   * - R3
     - At 0.36 V and -40 C the ss NMOS loses most of its current while the PMOS on VDD does not, so a DCVS shifter sized at the typical and slow-hot corners stops converting. The plan's slow corner was the fast end for VDDL logic.
     - high
     - A third, cold corner for every cell but the reference, with a slower bench input there. chb_lsup_dcvs_1 keeps a two-corner specification in its own configuration, and the study reports where it stops.
     - ``signoff/chb.toml`` at three corners (the first cell of the main library), the shifter benches (characterisation issue) and the study. The locked limits of ``signoff/chb_ref.toml`` name the two corners of the reference cell.
   * - R4
     - Asking z3 for the minimum width under a resource limit returned unknown on a model that was sat at a fixed width, so a build that fails on unknown would fail cells that have a layout.
     - high
     - The build asks one decision question at the width committed in the cell's generator input. The width search is a design-time step whose result is committed.
     - A generator test that each committed width solves sat within its rlimit, and ``make widths`` (generator issue). The ``Makefile`` target exists.
   * - R5
     - With the DRC loop inside the build, the planted dropped-constraint fault stops its own build, which signoff counts as no catch, so the faults check fails on a correct library.
     - medium
     - ``make drc`` is a target of its own, and neither ``make`` nor a fault's build calls it.
     - The ``Makefile`` keeps ``drc`` out of ``all``. The dropped-constraint ``[[fault]]`` entry shows it (generator issue).
   * - R6
     - A VDDL gate drives a shifter's input with edges far slower than the kit's slew index, so OpenSTA would extrapolate well past its tables, and signoff's arcs check samples grid points only.
     - medium
     - Pins related to VDDL get their own slew template at each corner, reaching past the edge of a measured VDDL driver.
     - A characterisation test that the measured driver's slew lies inside the index, and signoff's liberty and arcs checks (characterisation issue). Both checks are on the pending list until then.
   * - R7
     - The plan's estimate of the shifter's width left out sizing. A DCVS needs far more pull-down than the side zones hold, and a down-shifter driving the channel's load needs many island fingers.
     - medium
     - Each shifter is sized in ngspice at its worst corner before it is drawn, and its area is compared with the kit's from the measured widths. The down-shifter's bench load lies in the VDDL domain.
     - For chb_lsup_dcvs_1, the sizing deck and its table in *chb_lsup_dcvs_1 sizing* are committed with the cell. The sizing table of the row template document (generator issue) and the datasheets (characterisation issue) cover the rest.
   * - R8
     - Vertical tracks on the half-site offset miss most of the kit's signal pins, and the platform's stock track file matches neither grid.
     - medium
     - Tracks at x = 0.48k and y = 0.42k, the block's own track file, the VDDL stripe on one of two fixed tracks, and the pin-access comparison on our cells only.
     - The generator's staged query lists each pin that misses its second access point (generator issue). The independent pin-access report against OpenROAD's on the block comes with the reference row block issue.
   * - R9
     - A fault planted in a CDL cannot fail LVS when the build regenerates the layout from that CDL. Swapped mutex grants and a wrong hysteresis width both flow into the layout unseen.
     - medium
     - Every cell states its ``ports`` in the configuration, so port order is checked against a fixed list. chb_lsup_lk_1 gets a hysteresis bench whose row catches the width fault. A fault's build must succeed.
     - ``signoff/chb_ref.toml`` states the ports of chb_lsup_dcvs_1. The mutex and hysteresis ``[[fault]]`` entries come with chb_mutex_1 and chb_lsup_lk_1, and both are on the pending list.
   * - R10
     - An unpinned z3-solver installs a newer release whose heuristics and resource counts differ, so a fresh CI can draw a different layout and fail the rebuilt check, or run out of its limit.
     - medium
     - Pin z3-solver to 4.13.3.0 and write its version into the generated views.
     - ``requirements.txt`` pins z3-solver==4.13.3.0, and ``.ci/run`` installs from it. signoff's rebuilt check on a clean CI compares the committed LEF with the one just built, once the generator issue commits it.

Cases of the second review
--------------------------

A second review read the plan and the specification without simulating. None of its cases has been simulated here yet, because none of the cells that they concern is built. Each stands on the pending list under a project key until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - case
     - failing case
     - status
   * - 1
     - Req and data cross through separate up-shifters, and the delay rows bound only the slower edge. At the cold corner a data bit can fall long after req arrives, so the latch captures old data.
     - Not built yet. The block and chb_latchctl_1 come later, with a stated data-to-req lead and a check at the latches.
   * - 2
     - Every corner lowers VDDL and VDD together, so no corner has VDDL at its low end with VDD at its high end, where the cross-coupled PMOS is strongest against the subthreshold pull-down.
     - Not built yet for chb_lsup_lk_1, which is checked at that supply pair when it is sized.
   * - 3
     - With the core unpowered and VDDL up, a down-shifter whose first inverter sits on VDD can drive ack high to the always-on domain.
     - Not built yet. chb_lsdn_1 comes later, with both inverters on VDDL and a row that X stays low with VDD off.
   * - 4
     - The plan relies on a hysteresis row for chb_lsup_lk_1, but the locked limits hold none, so a wrong hysteresis width would pass.
     - Not built yet. A project row in ``signoff/chb.toml`` bounds hysteresis when chb_lsup_lk_1 is built.
