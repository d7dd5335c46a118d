Design review
=============

Three reviewers read the plan, *channelbridge architecture*, before any design work, and reported only faults that they could show with a failing case. Their merged findings, R1 to R10, are in *Design review of the architecture*, and the plan was fixed before the first cell was drawn. This table is the project's copy. For each finding it names the test or run in this repository that covers it, and the part of the work that brings that test where it does not exist yet.

The parts are the generator issue (the generator, chb_lsup_dcvs_1 and its sign-off configuration), the characterisation issue (Liberty and the benches), the reference row block issue (``block/refrow``), and the later cells. chb_lsup_dcvs_1 is generated, characterised and, since it was resized with its gate lengths free, signed off: ``signoff run signoff/chb_ref.toml`` ends SIGNOFF PASS with drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, routed on the reference row block, rebuilt, and the two faults.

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
     - signoff's abutment check on chb_lsup_dcvs_1, which stacks the cell on itself across both rails, configured in ``signoff/chb_ref.toml``.
   * - R2
     - Some kit cells, sg13g2_dlhq_1 among them, reach further past their sides with NWell than the typical kit cell. An island placed for the typical overhang fails NW.b1 beside them, and signoff's default neighbours would not show it.
     - high
     - The island keeps 2.10 um from both sides, the template follows the envelope of all CoreSite cells of the kit, and the abutment check names the worst neighbours.
     - ``library.abuts`` in ``signoff/chb_ref.toml`` lists the three default neighbours and sg13g2_dlhq_1, sg13g2_slgcp_1, sg13g2_o21ai_1 and sg13g2_nor2b_1, because the list replaces the defaults. A generator test compares the computed envelope with the row template document. In the reference row each shifter has an sg13g2_dlhq_1 abutting it, in R0 and MX rows, and the routed check finds the block clean (*Reference row block*).
   * - R3
     - At 0.36 V and -40 C the ss NMOS loses most of its current while the PMOS on VDD does not, so a DCVS shifter sized at the typical and slow-hot corners stops converting. The plan's slow corner was the fast end for VDDL logic.
     - high
     - A third, cold corner for every cell but the reference, with a slower bench input there. chb_lsup_dcvs_1 keeps a two-corner specification in its own configuration, and the study reports where it stops.
     - ``signoff/chb.toml`` holds chb_lsup_wcm_1 at all three corners, with Liberty for each and the shifter bench at 100 kHz at the cold corner, and the cell meets its cold rows after extraction, with the figures in its datasheet. The locked limits of ``signoff/chb_ref.toml`` name the two corners of the reference cell. The study comes later.
   * - R4
     - Asking z3 for the minimum width under a resource limit returned unknown on a model that was sat at a fixed width, so a build that fails on unknown would fail cells that have a layout.
     - high
     - The build asks one decision question at the width committed in the cell's generator input. The width search is a design-time step whose result is committed.
     - Generator tests that each test case's committed width solves sat within its rlimit and one site less does not, and ``make widths``. The DCVS's committed width is solved by every build.
   * - R5
     - With the DRC loop inside the build, the planted dropped-constraint fault stops its own build, which signoff counts as no catch, so the faults check fails on a correct library.
     - medium
     - ``make drc`` is a target of its own, and neither ``make`` nor a fault's build calls it.
     - The ``Makefile`` keeps ``drc`` out of ``all``, and the dropped-constraint ``[[fault]]`` entry of ``signoff/chb_ref.toml`` rebuilds the cell with ``make build-chb_lsup_dcvs_1`` alone.
   * - R6
     - A VDDL gate drives a shifter's input with edges far slower than the kit's slew index, so OpenSTA would extrapolate well past its tables, and signoff's arcs check samples grid points only.
     - medium
     - Pins related to VDDL get their own slew template at each corner, reaching past the edge of a measured VDDL driver.
     - ``tests/test_char.py`` drives a stand-in of the committed input capacitance from two kit inverters on VDDL and asks that the slews lie inside the committed index. signoff's liberty and arcs checks pass on both corners' libraries (*Characterisation*).
   * - R7
     - The plan's estimate of the shifter's width left out sizing. A DCVS needs far more pull-down than the side zones hold, and a down-shifter driving the channel's load needs many island fingers.
     - medium
     - Each shifter is sized in ngspice at its worst corner before it is drawn, and its area is compared with the kit's from the measured widths. The down-shifter's bench load lies in the VDDL domain.
     - For chb_lsup_dcvs_1, the sizing deck and its table in *chb_lsup_dcvs_1 sizing* are committed with the cell. The datasheet in ``doc/datasheets`` compares its area with sg13g2_buf_1's and sg13g2_dlhq_1's. The 27-site cell missed its delay rows after extraction. The resized cell meets them, and its sizing folds each device as the generator does and compares one point with the extracted cell.
   * - R8
     - Vertical tracks on the half-site offset miss most of the kit's signal pins, and the platform's stock track file matches neither grid.
     - medium
     - Tracks at x = 0.48k and y = 0.42k, the block's own track file, the VDDL stripe on one of two fixed tracks, and the pin-access comparison on our cells only.
     - The generator's staged query lists each pin that misses its second access point. ``block/tracks.tcl`` is the blocks' own track file, and ``reports/pin_access_block.md`` compares the independent checker's points with OpenROAD's on the reference row, point by point (*Reference row block*).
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

Findings of the second review
-----------------------------

A second reading of the plan against the specification found four cases (S1 to S4), the first floorplan of chb_lsup_dcvs_1 showed that the plan's area estimate was wrong (S5), and a further review of those fixes found five more faults (S6 to S10). *Design review of the architecture*, section Second round, gives them in full. Each fix is in the plan and in the locked limits, which ``signoff/chb_ref.limits.toml`` and ``signoff/chb.limits.toml`` copy unedited. The figures named below come from ``signoff sim`` and ``signoff run`` on the extracted cells after both shifters were resized with their gate lengths free.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Data and req cross in identical up-shifters whose two edges differ widely at the cold corner. A data bit that falls just before req rises can reach its latch long after req reaches the controller, and the latch keeps the old value.
     - high
     - The channel states a data-to-req lead per corner from the characterised edges, req takes the slower edge only where the order holds at every corner, and the block's bench checks data before latch enable with each corner's SDF.
     - The channelbridge bench at every corner, with the block. It stands on the pending list as ``case:data_req_skew``.
   * - S2
     - The corners lower VDD and VDDL together, yet the two supplies move independently. VDDL at its low end with VDD at its high end gives the cross-coupled PMOS more drive and the subthreshold pull-down none.
     - high
     - Conversion rows at VDD 1.32 V at the slow corners for every up-shifter and for chb_lscelem_1, and at slow_1p08V_125C for chb_lsup_dcvs_1. Benches take VDD from the corner.
     - The ``converts_vdd_max`` rows of the locked limits. Both shifters meet them after extraction, with the figures in their datasheets. chb_lsup_dcvs_1's 0.13 um predecessor did not convert at slow-hot with VDD 1.32 V.
   * - S3
     - With VDDL up and VDD at 0 V, a down-shifter whose first inverter sits on VDD drives its VDDL output high, and the always-on sender reads that as ack.
     - high
     - Both inverters of chb_lsdn_1 on VDDL, and a row that X stays below 36 mV with VDD at 0 V.
     - ``chb_lsdn_1_vdd_off``, pending until chb_lsdn_1 is drawn, together with ``case:lsdn_false_ack``.
   * - S4
     - The plan relied on a hysteresis row for chb_lsup_lk_1 that the locked limits lacked, so a cell with no hysteresis passed.
     - high
     - A locked window of 20 to 100 mV at every corner for chb_lsup_lk_1 and chb_lsup_lk_2.
     - ``chb_lsup_lk_1_hysteresis`` and ``chb_lsup_lk_2_hysteresis``, pending until those cells and their bench exist.
   * - S5
     - The first model put every contact column on the 0.48 um grid, kept Metal1 trunks straight and left the band over the island empty. chb_lsup_dcvs_1 needed 48 sites, and a plain inverter 6 sites against 4 for sg13g2_inv_1.
     - high
     - Contacts and gates on the manufacturing grid at the rules' pitch, pins alone on the tracks, NMOS over the island and Metal1 jogs, with under 30 sites as the estimate for the DCVS.
     - The committed widths and their generator tests (*Cell generator*), and the datasheet's comparison with the kit's buffer and latch.
   * - S6
     - ``[limits]`` cannot narrow a specification row, and the locked hysteresis window alone does not catch a doubled feedback width, which moves a subthreshold threshold by about 25 mV.
     - high
     - The project's own row ``chb_lsup_lk_1_hysteresis_tolerance`` with the design's window, which the hysteresis fault targets.
     - The hysteresis ``[[fault]]``, which comes with chb_lsup_lk_1 and is pending as ``fault:hysteresis_width``.
   * - S7
     - The edge gap of a shifter grows with the supply pair and can change sign, so a req edge chosen from the nominal pairs can arrive before a data bit.
     - high
     - Delay rows at VDD 1.32 V, the lead taken from the worst point of the supply box, and a SPICE check of a req and data pair at the VDD-max pair.
     - The ``delay_vdd_max`` rows and the block bench. Both shifters meet them after extraction, with the figures in their datasheets. The block bench stands on the pending list as ``case:data_req_skew``.
   * - S8
     - With VDDL at 0 V and VDD ramped up, a shifter's latch can settle with X high, so the core sees req on both channels and raises ack into a dead domain.
     - high
     - Isolation AND gates with a core-side enable on every shifted line of the block, the supply order in every datasheet, and a stretch row for shifters that hold X low by themselves.
     - The ``power_up_goal`` rows and the block bench with VDDL off. The 27-site chb_lsup_dcvs_1 settled with X at 1199.6 mV at typ_1p20V_25C after extraction. The resized cell holds X below 0.001 mV at its two corners and at the five MOS corners after extraction, and chb_lsup_wcm_1 below 0.005 mV, so both meet their power-up goals.
   * - S9
     - A correct down-shifter prints vdd_off_mv near 0.1 mV, which signoff takes for a missing unit prefix against a 36 mV limit.
     - medium
     - The bench lists vdd_off_mv and power_up_mv under ``as_printed``.
     - The shifter bench lists power_up_mv under ``as_printed`` in ``signoff/chb_ref.toml``. The chb_lsdn_1 bench will do the same for vdd_off_mv.
   * - S10
     - Four cold crossings at 2500 ns each take the whole 10 us period of the cold event rate.
     - medium
     - A locked cycle row for the block, 100 ns at typ and slow-hot, 10 us cold.
     - ``channelbridge_cycle`` and ``channelbridge_cycle_cold``, pending until the block and its handshake bench exist.

Findings of the third review
----------------------------

The shifters' extracted figures and an operating-point sweep of the kit's models over gate length changed the sizing method, and the plan gained the circuits of the remaining central cells and the first version of the block. One reviewer read the whole plan against the requirements and found five cases, T1 to T5, which *Design review of the architecture*, section Third round, gives in full. The figures named below as met come from ``signoff sim`` on the extracted cells of the gate-length issue and from the sizing runs of *chb_lsup_dcvs_1 sizing* and *chb_lsup_wcm_1 sizing*.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Long pull-down gates leak more when off. A DCVS stand-in with 4 um by 1 um pull-downs draws about 1.4 nW mean static power at typ, over the 1000 pW row that also binds chb_lsup_wcm_1 and chb_lsup_lk_1.
     - high
     - Each sizing holds the static row at typ as a constraint beside the cold corner, and an off device with VDD on its drain is stacked or kept near the length with the best ratio of on-current to off-current.
     - ``benches/sizing.py`` judges every size against the cell's locked rows, the static row included, and ``tests/test_sizing.py`` tests that summary. The sizing runs show the trade: chb_lsup_dcvs_1 with both pull-downs at 0.50 um leaks over 1000 pW, and chb_lsup_wcm_1 with its pull-downs at 1 um and the first mirror ratio draws 1100 to 1900 pW. The extracted cells meet the row with 366 pW and 518 pW, and each sizing file's comparison point gives the same static power on the folded schematic to within 0.1 %. chb_lsup_lk_1 comes with its own issue.
   * - T2
     - A block whose channels both use one up-shifter leaves the other out, and signoff's routed check asks that the block use every cell of the configuration.
     - high
     - Channel 0 shifts through chb_lsup_wcm_1 and channel 1 through chb_lsup_lk_1.
     - signoff's routed check on ``signoff/chb.toml`` and the block's bench, which come with the channelbridge block. It stands on the pending list as ``block:channelbridge``.
   * - T3
     - A shifter that powered up with X high flips only near its own lowest converting VDDL, so an isolation enable raised at "VDDL good" passes a phantom req at the cold corner.
     - high
     - The enable is set only once VDDL is good and every shifted req reads 0, and then holds.
     - The block's bench with VDDL ramped from 0 V and every shifter started at X = 1, which comes with the channelbridge block. Both resized shifters now hold X below 0.01 mV after power-up at the five MOS corners, the extracted chb_lsup_dcvs_1 included, but the enable does not rely on that.
   * - T4
     - chb_celem_r_1 raises Y when R falls with A and B high, which an "R to Y falling" list lacks, and no edge of P makes chb_acelem_1's Y fall, so an "each input, both edges" list names an arc that cannot be measured.
     - medium
     - R to Y on both edges for chb_celem_r_1, P to Y rising only for chb_acelem_1, and specify blocks that follow the Liberty arcs.
     - signoff's logic, liberty and arcs checks on both cells, which come with the C-element issue.
   * - T5
     - A fault that patches the generator's model makes every cell's z3 question new, and the re-solves with the build's own do not fit two cores in 60 minutes beside characterisation.
     - medium
     - Each fault's build remakes its target cell alone, and the dropped constraint is planted where it binds in the smallest cell.
     - The faults check and CI's wall time on two cores. The dropped-constraint fault remakes chb_lsup_dcvs_1 alone and the VDDL-contact fault chb_lsup_wcm_1 alone. The cells build side by side, and the test of each committed width reads the build's record instead of asking z3 again. Moving the dropped constraint to the smallest cell in which it binds comes with the C-element issue.

Findings of the fourth review
-----------------------------

CI on two cores took 2231 s with two cells, about half of it in z3, so the build's question now takes the committed track assignment and access points as inputs, and characterisation steps finely only around its edges. One reviewer read the change against the requirements, with z3 and ngspice runs on the drawn shifters, and found four cases, U1 to U4, which *Design review of the architecture*, section Fourth round, gives in full.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The hysteresis fault doubles MP4 or MN4 in the CDL. Doubling each device of the two shifters in turn, 6 of 17 changes added source or drain terminals when folded, which a committed assignment does not name, and 5 overran a row before z3, so the fault's build fails and counts as no catch.
     - high
     - A device that a fault resizes has its finger count stated in the generator input, so that its terminals stay, and fingers narrow enough that the resized device still fits its row.
     - The hysteresis ``[[fault]]`` of chb_lsup_lk_1, built against the committed assignment, which comes with that cell. *Cell generator* states the rule.
   * - U2
     - At ss, -40 C with an 11 ns input slew, X crosses 38 ns and 313 ns after the input ramps. A 20 ns step everywhere put the fall transition 24 % off, and a 1 ns step over the input ramps alone 31 % off.
     - high
     - A first run finds the output's edges, and a fine run steps each of them, and each input ramp, at fifty steps or more over its 20 to 80 % part.
     - ``tests/test_measure.py`` on the step schedule, and the accuracy test against a ten times finer step at each corner's smallest and largest slew, which comes with the characterisation cost issue.
   * - U3
     - nand2's committed answer puts access points in column 4 of 5. At 4 sites the test of one site less either refuses the input or asks only whether this one routing fits, which says nothing about width.
     - medium
     - The question of one site less is asked with the assignment free, as ``make widths`` asks it.
     - ``tests/test_model.py``, which asks each library cell's one site less in a fresh process with its routes free, and the small cases' own width tests.
   * - U4
     - wcm's sat answer gives X one access point. If the search commits that, the build asks for one, and pinaccess with ``--fail hard`` fails a pin only with none, so a one-point pin passes unlisted.
     - medium
     - The search asks for two points per pin and commits what it finds, a pin committed with fewer is a listed miss, and CI's pinaccess fails a pin that has fewer points in the layout than its generator input commits.
     - ``tests/test_routes.py`` on a pin committed with one point, ``tests/test_pinaccess.py`` on a pin short of its committed points, and ``make test``, which runs pinaccess with ``--committed`` on every built cell.
