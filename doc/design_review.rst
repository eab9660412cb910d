=============
Design review
=============

1 Review of the plan
====================

The plan was given, with the requirements, to reviewers who had no part in it, and only faults shown by a failing case were reported. Every finding was checked and the plan was changed.

The findings of the first review are given in the table below. The last column names the test or run of this project that covers each finding. Only step 1 of the build order (the plan, Section 13) is built, so most entries name a later step and the locked row or test that it will add.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On the 1.08 V core supply the clock pair keeps only about 0.25 V of drain-source voltage at any supply (its level shift plus its own gate-source voltage less the data pair's). With 4 um pairs at 200 uA it sits 8 mV in triode at the slow corner and the tail node falls to about 0.1 V. Even 16 um pairs over a 32/0.5 um mirror leave the tail 6 mV in triode.
     - serious
     - The current-mode slices get their own supply VDDC (1.50 V typical, 1.35 V slow). With 8 um pairs and a 32/0.3 um tail every device stays at least 106 mV above saturation at both corners (the plan, Section 5.3). A DC headroom bench fixes the design point before layout.
     - Later step 8: spec row ``cml2_headroom`` at both current-mode corners.
   * - 2
     - Moving the current-mode slices to another supply after the lock would leave their rows in the locked core limits unable to pass, and a new configuration would escape the lock with its pending rows refused. A 1.5 V slice sharing a Metal1 rail with a core row would also short VDD to VDDC.
     - serious
     - Two configurations exist from the start, each with a locked limits file, and one locked pending list holds both. Current-mode slices are blocks with a VDDC rail that never abut a core row, and in a column the two domains meet only on a shared VSS rail.
     - ``signoff run signoff/ritog.toml``, check lock. Later step 11: check lvs of ``ritog_cmldiv8``, where the domains meet.
   * - 3
     - Taking the swing as I x R ignores the latch loop gain, which is 1.07 typical and 0.95 slow with 4 um pairs and 1.25 kOhm loads. A latch started at 250 mV settles at 139 mV typical and at 0 mV slow, where it loses its state.
     - serious
     - The swing is taken from simulation. A hold-swing bench must keep at least 250 mV single-ended at both corners.
     - Later step 8: spec row ``cml2_hold_swing`` at both current-mode corners, and check logic of ``ritog_cml2`` at its stated swing.
   * - 4
     - Under the CMOS frame an NMOS finger is about 1 um tall, so twelve 4 um pair devices need 48 fingers and more than 24 um before tails and loads. Sized for the swing the slice passes 90 um, and without taps its N+ Activ lies up to 47 um from a tie where LU.b allows 20 um.
     - serious
     - Current-mode slices have no NWell, so fingers and loads use the full row height and widths follow from finger counts. Every block ties its own substrate, with the tie spacing of finding 12.
     - Later steps 8 and 9: check drc (LU.a, LU.b) on every current-mode slice.
   * - 5
     - A rotated placement drawn as a tapless two-row block is checked alone, where its wells must be tied inside. LU.b then flags every transistor and LVS finds a floating NWell.
     - serious
     - The synthesiser closes every row of every block with end caps that carry ``ntap1`` and ``ptap1``, and the area comparison counts them.
     - Later step 6: checks drc and lvs on ``ritog_tff2_rot``, ``ritog_tspc2_rot``, ``ritog_div4`` and ``ritog_div4_rot``. Later steps 8 and 11: the same on ``ritog_cml2_rot`` and ``ritog_cmldiv8``.
   * - 6
     - A fed-back flip-flop toggles once per input period, so its second-path rate is 1/(tCQ + tsu), about 3.9 GHz for ``sg13g2_dfrbp_1`` from the kit's Liberty. The formula 1/(2(tCQ + tsu)) gave 1.9 GHz, which failed every correct divider and passed a search that reported the output frequency. The self-oscillation frequency, also an output frequency, had the same error.
     - serious
     - The second path is 1/(tCQ + tsu) for CMOS and twice the self-oscillation frequency for current mode. The two paths must agree within a factor of 1.5.
     - ``make rate`` in CI (4.109 against 4.953 GHz for ``ritog_tff2``, a ratio of 1.206), and the unit tests ``test_agreement_refuses_a_halved_or_doubled_rate``.
   * - 7
     - At 0.25 s an input cycle, 24 output periods from three starts over 7 search steps, 3 slews and 2 corners cost 100 to 380 CPU minutes for the rate searches alone. The budget allowed 15, and 2 cores give 120 in all.
     - serious
     - A divide run is 4 settling and 8 judged output periods at a time step of 1/100 of the period. CI checks each divider at its specification rate over 3 slews and 2 start states and finds the maximum rate once, for the cross-check. Full searches and the study run in ``make datasheet`` and ``make study``, and the budget is recounted from runs and cycles (the plan, Section 10.4).
     - ``.ci/run`` step times, printed at every landing.
   * - 8
     - The default chain fed the 3 GHz output of ``ritog_cml2`` at the slow corner into a ``ritog_tff2`` rated 2.4 GHz, and no bench drove the whole chain.
     - serious
     - The default chain places ``ritog_tspc2`` after the converter, the chain rule is stated (the plan, Section 4.4), and a column bench applies the divide criterion at every stage output.
     - Later step 11: spec row ``column_divides`` at both current-mode corners.
   * - 9
     - The platform's power grid has no macro grid and keeps a 40 um halo around macros, so the column's rails get no via and its supplies stay apart from the core's. LVS of the routed block reports the open supplies.
     - serious
     - ``block/`` has its own power-grid script, which sources the platform's, adds a grid reaching the column's supply straps and sets a small halo.
     - Later step 6: check routed (drc and lvs) with ``ritog_div4`` placed.
   * - 10
     - The kit reference needed the routed block three steps before it was built, signoff needs ``[routed]`` as soon as a row cell exists, and the first step held far more than three hours of work and DRC runs.
     - serious
     - The routed block with the kit reference follows the first slice. The first step keeps only what the first divider needs, end cap and fill move to the second, and characterisation is split in two.
     - The build order of the plan, Section 13, followed issue by issue.

The revised plan (two supply domains, a locked specification and pending list) went back for one more review, with the requirements, the first review and the locked files. Its findings, each checked and fixed in the plan or the locked files, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A configuration that lists every planned cell from the start fails drc, abutment, lvs, pex, lef and original on each undrawn cell, and the locked pending list has no row for those checks, so CI is red from the first step. The current-mode configuration would not exist when CI ran it, and later its locked liberty and arcs rows would cover nothing because all its slices are blocks.
     - serious
     - A configuration lists a cell from the step that draws it, and undrawn cells stand as ``plan:`` rows. ``make test`` runs every configuration that exists, and the current-mode liberty and arcs rows left the locked list.
     - ``signoff run signoff/ritog.toml``, check lock.
   * - 12
     - A linear current-mode divider is about 50 um wide. With ties only in its end caps the pair diffusions at the master-slave junction lie about 25 um from a tie, beyond the 20 um of LU.b, while the earlier rule added a tie only inside a half wider than 36 um.
     - serious
     - Consecutive ties along every block row stand at most 36 um apart, and the synthesiser adds a tap column where needed.
     - Later step 6: check drc on every core block. Later step 8: check drc on ``ritog_cml2`` and ``ritog_cml2_rot``.
   * - 13
     - No step built ``ritog_cml2_rot`` or the benches ``divide_cml2``, ``divide_cml2_rot`` and ``mirror_bias``, so their locked rows could never close, and one step held three slices in two configurations.
     - serious
     - Step 8 builds the rotated current-mode divider with all its benches, and the former step 9 is split into three steps.
     - The build order of the plan, Section 13, followed issue by issue.
   * - 14
     - The mixed column was judged only with a 25% input edge, so a buffer that loses its swing on a 50% edge under its real load would pass.
     - moderate
     - The locked row ``column_divides`` runs at 5, 25 and 50% input edges.
     - Later step 11: spec row ``column_divides`` over its three slews.
   * - 15
     - The column rate rule counted every stage as a divider. A chain with the converter straight after the buffer was rated at 6 GHz, while the converter, rated 3 GHz, saw the full input rate.
     - moderate
     - Stage k sees the input rate divided by 2 to the power of the number of dividing stages before it.
     - Later step 6: unit test of the chain rule on that chain.

2 Second review of the plan
===========================

The four cases below were found by reading the plan, and nothing was simulated for them in the review. Each fix in the table below is taken into the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The rate benches load a divider with one copy of its own clock pin and leave out the demultiplexer (the plan, Section 6.2). In ``ritog_tspc2`` pin QN is also the feedback node, so a 25 fF demultiplexer clock load through about 3 kOhm adds about 50 ps against 46 ps of slack at 5 GHz. Q2 of ``ritog_div4`` drives both its second stage and a demultiplexer.
     - serious
     - Every divider output is buffered from its feedback node, as ``ritog_tff2`` is drawn in step 1 (Q and QN are inverters driven from the slave's latch nodes). On the extracted ``ritog_tff2`` of step 1 at the typical corner, 25 fF on QN leaves the loop dividing by 2 at 2.5 and 3.0 GHz but takes QN's high level down to 0.63 and 0.48 of VDD inside the judged window, so the case holds for the outputs. A maximum external load is to be stated for every output, QN and Q2 included, its output inverter sized for it, and the load applied in the rate benches when they are built.
     - Spec rows ``tff2_divides`` and ``tff2_divides_from_states``, now passing at both corners with 10 fF on Q and QN (``max_capacitance`` in the Liberty). Later step 5: ``tspc2_divides``. Later step 6: ``div4_divides``.
   * - 17
     - At 6 GHz the output period of the current-mode divider is 333 ps and the divide criterion leaves about 67 ps for each transition, so RC must stay below about 30 ps (20 fF at 1.5 kOhm). The slave output carries at least 32 fF of 8 um gates. Widths and current scale together, so the pre-layout 6.4 GHz of the plan, Section 3, can only be the bare divider toggling.
     - serious
     - The current-mode output criterion is to be stated in millivolts and time. Pairs, loads and tail current are then sized again against it, with the real load and the headroom limits at both corners, before layout.
     - Later step 8: spec rows ``cml2_headroom`` and ``cml2_divides`` at both current-mode corners.
   * - 18
     - Liberty's separate high and low minimum pulse widths let timing analysis accept a clock faster than the divider's loop can toggle, because the feedback path lies inside the cell.
     - moderate
     - Each divider gets a ``min_period`` on CLK, taken from the rate search at the slowest characterised slew and the largest output load, and checked with a divide run.
     - ``min_period`` in the Liberty of ``ritog_tff2``, from the rate search at 50% edges and 10 fF, confirmed by a divide run at that period in ``ritog lib`` and its unit tests (``test_shortest_period_*``).
   * - 19
     - ``ritog column --chain cmlbuf,cml2,cml2,cml2cmos`` wires the first divider's output straight to the clock of the second, which needs a level 0.35 V lower. The second clock pair is left with almost no drain-source voltage and cannot steer the tail current.
     - serious
     - Every slice pin gets a level type. The synthesiser inserts ``ritog_cmlbuf`` between current-mode dividers or refuses neighbours whose levels differ, and a column with two ``ritog_cml2`` stages is simulated.
     - Later step 6: unit test of the synthesiser's level rule. Later step 11: simulation of a column with two ``ritog_cml2`` stages.

3 Review of the changed divider
===============================

Step 1 changed the plan's ``ritog_tff2``: one clock buffer is shared by both
latches, an inverter of S2 drives the master's input, the cell routes inside
on Metal2 and Metal3 lanes, and the halves are column lists placed in one row.
The change went to one more reviewer with the requirements and the plan. Its
findings and what was done with them are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 20
     - The toggle loop now holds three inverters (S2 and D added), and S2, its heaviest node, couples 1.0 fF to S1 where lanes P2 and TL run 4.3 um side by side. Measured on the extracted cell with the criterion of the plan, Section 6.2, it divides to 3.0 to 3.25 GHz typical and 1.96 to 2.14 GHz slow over 5, 25 and 50% edges, against 3.7 and 2.0 GHz, and below the kit reference's 3.24 GHz from power-up at its worst edge.
     - serious
     - Fixed by sizing. The cell was resized with multi-finger transmission gates and inverters (61 sites), and extracted it divides to 4.11 GHz typical and 2.52 GHz slow at 25% edges, 3.67 and 2.22 GHz at 50% (``doc/characterisation.rst``, Section 6). A study of clocked-inverter latches on the extracted wiring found them 17 to 29% slower than the resized transmission gates, and one clock buffer per latch no faster at equal width.
     - Spec rows ``tff2_divides`` and ``tff2_divides_from_states`` at both corners.
   * - 21
     - The outputs were narrowed from 0.6/0.9 to 0.5/0.75 um for speed with a one-copy load, while finding 16 calls for outputs sized for a stated demultiplexer load.
     - serious
     - Fixed. The stated load is 10 fF on each output, and the output inverters have three fingers of 0.50 and 0.75 um.
     - Spec rows ``tff2_divides`` and ``tff2_divides_from_states``, whose bench loads both outputs with 10 fF.
   * - 22
     - Pin access. Q's Metal2 track (x 10.80) is cut above the pin by the cell's own lanes P2 and TL, and CLK's track (x 0.24) passes Metal2 0.145 um away below the pin, under Mn.b, so Q leaves only toward VSS and CLK only toward VDD. A ``ritog_div4`` stage-to-stage wire cannot be one Metal2 wire.
     - serious
     - Open. Metal2 is to be kept clear along each signal pin's track, or the wire takes a Metal3 hop. In the routed block the router reached every pin of three ``ritog_tff2`` chained Q to CLK with no violation, so the limit bites only on the column's one-wire rule.
     - Check routed with the block of ``doc/block.rst``. Later step 6: the columns.
   * - 23
     - The Metal2 lanes together cover x 0.49 to 12.1 um, so no Metal2 track crosses ``ritog_tff2``, and six of the eight Metal3 tracks are blocked somewhere over it.
     - moderate
     - Open. Gaps of at least 0.62 um are to be left in the lanes, and congestion is judged with several ``ritog_tff2`` in one row of the block.
     - Not judged yet. In the routed block the placer put each of the three ``ritog_tff2`` in a row of its own.
   * - 24
     - With the shared buffer four nets cross the rail in the rotated placement (MB, D, CKN, CKP), the router wires one row only, and the two rows are about 12 and 15 sites wide, so a rotated divider takes at least 30 sites before its end caps.
     - moderate
     - Open. The feedback inverter moves to the master row, a cross-row router is added, and the plan's text on the rotated placement is corrected with the step that builds it.
     - Later step 6: ``ritog_tff2_rot`` under signoff.
   * - 25
     - ``ritog_tff2`` has no D pin and Q is an inverter of S1, so Liberty's CLK to Q misses the S2 to D stage, and 1/(tCQ + tsu) of the plan, Section 6.3, cannot be taken from the cell's arcs.
     - moderate
     - Fixed. The second path is measured on the extracted netlist: CLK to D in the loop, and the setup time at D with the feedback inverter moved off D.
     - ``make rate`` in CI, and the unit tests of ``tests/test_divide.py``.
   * - 26
     - The feedback fault of the plan, Section 10.2, feeds Q instead of QN back to the master, but QN no longer feeds the master.
     - minor
     - Fixed. The patch drives D from an inverter of S1, in the generator and the CDL alike, so that the divider holds its state while LVS still matches.
     - ``tests/faults/tff2_q_feedback.patch``, caught by the check logic.
   * - 27
     - The extracted netlist holds no wire resistance, about 80 Ohm of vias on D alone, while the kit reference's feedback wire carries resistance from OpenROAD.
     - minor
     - None now. ``parasitics = "rc"`` makes Magic's resistance extraction change the circuit of the tapless ``ritog_tff2`` (17 nets against 16, PMOS bodies off VDD), so the cell stays on ``"c"``. The comparison with the kit reference states that it leaves resistance out.
     - ``signoff run signoff/ritog.toml``, check pex, on ``"c"``.

4 Review of the end cap, fill and routed block
==============================================

The second step changed the frame (a pSD strip under VSS in every CMOS slice),
added the end cap and fill slices, and placed and routed the block with the
project's own OpenROAD Tcl on the platform's files instead of the flow's make
targets. The change went to one reviewer with the requirements and the plan,
and its findings and what was done with them are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 28
     - The end cap's tie contacts sat at x 0.40 to 0.56 um, on the site boundary, while the kit's cells and ``ritog_tap`` put theirs on site centres (0.16 to 0.32 um and 0.64 to 0.80 um). Under ``sg13g2_fill_2`` or ``ritog_tap`` across a shared rail the contacts came 0.08 um apart, and the kit's deck gave 8 Cnt.b errors. Signoff's abutment rows sample only some cells above and below, and the block passed only because every row's end caps lined up, which a macro's cut rows would break.
     - serious
     - Fixed. The end cap is the left end of a row, closed on its outer side only, and is placed mirrored at the right end. Its ties run to the inner edge and every tie contact of the library lies on a site centre. The reviewer's cases (end cap under and over ``sg13g2_fill_2`` and ``ritog_tap``, both orientations) are clean in the kit's deck.
     - Unit test ``test_tie_contacts_on_site_centres``. Checks drc, abutment and routed.
   * - 29
     - OpenRCX took the via resistance of the technology LEF, 20 Ohm a cut, which is the kit's high-resistance corner (its Magic extraction file gives 9 Ohm typical). The hand estimate read the same LEF, so the 85 Ohm of the kit reference's wire, 94% of it vias, passed at a ratio of 1.01 while it was 2.08 times the typical value.
     - moderate
     - Fixed. The flow sets each via's resistance to the typical style of the kit's Magic extraction file before extraction, and the hand estimate takes its sheet and via resistance from that style, not from the LEF. The wire now extracts to 40.9 Ohm, at a ratio of 1.002.
     - ``make block`` (``ritog wire``) and the tests of ``tests/test_wire.py``, whose case file puts the high-resistance style first.
   * - 30
     - The plan's text gave 0.24 um as the inset of both end-cap ties, while the ``ptap1`` was inset 0.21 um (Act.b).
     - minor
     - Fixed in ``doc/frame.rst``, Section 3.
     - None needed.

5 Resizing of ritog_tff2
========================

The resizing for the stated load changed the cell's width and added ties to
it. Cases 31 to 33 were found while it was made, by running the checks and the
benches named. The change then went to one reviewer who had no part in it,
with the requirements, the plan and the changed documents, and its findings
are cases 34 to 37.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 31
     - The CLK pin of the resized ``ritog_tff2`` carries 14.5 fF at the typical corner, more than the 10 fF that an output may drive, so a ``ritog_tff2`` cannot clock another within its ``max_capacitance``, as ``ritog_div4`` needs.
     - serious
     - Open. The column's first stage needs a lighter clock input or a buffered output, to be settled with ``ritog_div4`` (step 6).
     - Pending row ``plan:open:tff2_clock_load``. Later step 6: spec rows ``div4_divides``.
   * - 32
     - The resized cell is 29.28 um wide. Signoff's DRC of a fill slice places it between two copies of the narrowest row cell with taps only at the row's ends, and a tapless ``ritog_tff2`` of that width left N+ and P+ Activ more than 20 um from a tie (LU.a, LU.b).
     - serious
     - Fixed. The cell carries an ``ntap1`` and a ``ptap1`` under its rails from edge to edge, as the tap slice does, and its CDL lists them.
     - Checks drc, abutment, lvs and routed.
   * - 33
     - The rate search of 7 steps has a resolution of 1.4%. At 50% edges and the typical corner it returned 3.673 GHz, so ``min_period`` (272.2 ps) was longer than the specification's period (270.3 ps), although the cell divides at 3.70 GHz.
     - moderate
     - Fixed. The search for ``min_period`` runs on a grid of 0.2% steps of rate, and the period given is one at which the cell was run and divides. It gives 270.27 ps typical and 447.97 ps slow. The margin at 50% edges is under 0.3%.
     - Unit tests ``test_shortest_period_*``.
   * - 34
     - The reviewer's case for 33: ``ritog bench divide_tff2 --slew 0.5`` passes at 3.673 and 3.700 GHz and fails from 3.710 GHz, and OpenSTA reported ``min_period`` violated for a clock of 270.27 ps.
     - moderate
     - Fixed with case 33.
     - As case 33.
   * - 35
     - The routed block chained each ``ritog_tff2`` Q straight into the next stage's CLK, 16.8 fF of pin load against a ``max_capacitance`` of 10 fF (OpenSTA, ``report_check_types -max_capacitance``).
     - moderate
     - Fixed in the block: a kit ``sg13g2_buf_4`` (3.7 fF input) clocks each later stage. Case 31 stays open for the column.
     - ``make block`` and check routed.
   * - 36
     - The CDL gave the ties a length of 28.80 um, the layout 29.28 um. LVS does not compare ties inside the cell.
     - minor
     - Fixed in ``cells/ritog_tff2.cdl`` and the fault patch.
     - None; the check routed compares bodies in the block.
   * - 37
     - The characterisation document named commit 8fed230 for the divide and rate runs, whose tree has no divide bench.
     - minor
     - Fixed: the runs are named by the code that made them.
     - None needed.

6 Review of ritog_tspc2
=======================

The TSPC divider was added in step 5 with a clock buffer inside it, ties under
its rails and a leakage fallback for states that the operating point loses.
The change went to one reviewer who had no part in it, with the requirements,
the plan and the changed documents. Its findings are cases 38 to 43. Case 44
was found while the slice was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 38
     - With VDD ramped from 0 V and CLK low the cell settled with Q high, in state 1, at both corners and for ramps of 1 ns to 100 us, while its ``start``, its Liberty and its Verilog model take state 0. MP4 charges F while B is still low.
     - moderate
     - Fixed. Q is driven from FP and QN from FN, so Q is the inverse of F, and ``start`` gives F high. ``ritog lib`` now ramps VDD on every divider and fails unless it settles in state 0.
     - ``ritog lib`` (power-up run), unit tests ``test_settles_in_state_zero`` and ``test_power_up_*``, check logic.
   * - 39
     - The Liberty leakage mixes two definitions. States that the operating point holds keep its figure, among them 23.3 uW typical with CLK high and F low, where A and B are undriven. The others are solved with their floating nets held (0.77 to 0.92 nW). With the nets held in every state the mean would be about 6 nW against 5.84 uW. A clock stopped high loses the state within 10 us to 1 ms.
     - moderate
     - None now. The states that signoff's own operating point holds must keep that point's figure, or check arcs fails them. The definition and the stopped-clock draw are stated in ``doc/characterisation.rst``, Section 6.2.
     - Check arcs (leakage of the states held). Pending row ``plan:open:tspc2_stopped_clock``.
   * - 40
     - The lowest rate of 0.965 MHz typical and 1.142 MHz slow at 25% edges is set by the 250 ns clock edge (with 2% edges the cell divides there). The charge holds down to below 0.5 MHz typical and fails at 0.2 MHz, so the 100 MHz row only catches a gross loss.
     - minor
     - The text of ``doc/frame.rst``, Section 5, gives both floors. The row stays at 100 MHz, as the issue gives it.
     - Spec row ``tspc2_divides_slowly``.
   * - 41
     - The characterisation document put A near mid-rail with CLK high in state 0 (it sits at 0.02 V, B at 0.64 V) and named F as the net held with CLK high in state 1 (B is held).
     - minor
     - Fixed in ``doc/characterisation.rst``, Section 6.2.
     - None needed.
   * - 42
     - The TSPC rate has no second path: ``ritog rate ritog_tspc2`` needs ``--search-only``, and the plan asks 1/(tCQ + tsu) of every CMOS divider. F's pull-down goes through MN4 to X3, so opening the loop takes moving the gates of MP1 and MN1, which ``open_loop`` does not do.
     - minor
     - Fixed. The TSPC's loop is cut at the master's input: the gates of MP1 and MN1 move to a net of their own that the setup run drives, while the slave still drives F and the output buffers. ``make rate`` checks both dividers.
     - ``make rate`` (ritog_tspc2 within 1.5), unit tests of ``tests/test_second_path.py``.
   * - 43
     - The pins of Q and QN reach only the Metal1 track crossings at y 0.42 and 0.84 um, and a Via1 at 0.42 um brings Metal1 within 0.095 um of the VSS rail (M1.b, M1.e), so each output has one usable access point.
     - minor
     - Fixed. The output straps reach the Metal1 track at y 1.26 um in both placements (``PIN_TRACK`` in ``ritog/slices/tspc2.py``).
     - Check routed reaches both pins in the block; unit test ``test_tspc_outputs_reach_a_second_access_point`` counts three crossings in both placements.
   * - 44
     - The lane router drew a link from the nearest end of a terminal at drawing time, which an earlier link of the same net could have added, instead of the end that its search had reserved, so a pad could land on another net's cell.
     - moderate
     - Fixed in ``ritog/draw/route.py``: each link keeps the ends its search reserved. The drawn slices are unchanged.
     - Unit test ``test_second_link_keeps_its_reserved_end``.

7 Review of the characteriser's run time
========================================

The characteriser was brought within its budget of 3 CPU minutes a cell by
searches on fixed grids that start from the committed Liberty, runs from
settled states, a shorter power-up run, a longer time step outside the divide
runs, and a make rule that characterises only a stale Liberty. The change went
to one reviewer who had no part in it, with the requirements, the plan and the
changed code and documents. Its findings are cases 45 to 49, and each was
checked before it was mended. The reviewer found no result that depends on
where a search starts, in scans of ±8 grid steps around every committed pulse
width of both cells at the typical corner, and of 19 and 20 grid periods around
the typical ``min_period`` of ``ritog_tspc2`` and ``ritog_tff2``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 45
     - The Liberty rule did not depend on the kit's models or on ngspice. With a junction capacitance parameter of both ``sg13_lv`` devices raised 1.3 times in a copy of the kit, ``make -n liberty`` planned no run, while ``ritog_tspc2`` failed at its committed ``min_period`` and divided only from 163.78 ps, 1.4% longer. The kit's files are dated 1970, so listing them would not help.
     - moderate
     - Fixed. ``ritog lib --kit-stamp`` writes ``build/kit.stamp`` (``PDK_ROOT``, a hash of the model cards and compiled models, the ngspice version) only when its text changes, and the Liberty depends on it.
     - Unit tests ``test_fingerprint_*`` and ``test_liberty_rule_lists_every_source``.
   * - 46
     - A committed ``min_period`` of nan or inf, or a negative pulse width, stopped ``ritog lib`` with a Python traceback, and widths of 0 were taken as no start at all.
     - minor
     - Fixed. A start that is not a positive number is refused with the characteriser's own error.
     - Unit test ``test_garbled_prior_refused``.
   * - 47
     - No test held the settled starts: a pulse run from the other clock level, table runs from the clock-high state and a walk sampled 0.5 ns after its edges all passed the unit tests. The first moved ``ritog_tspc2``'s push-out at its committed width from 9.1% to 25.7%.
     - moderate
     - Fixed with tests of the decks' ``.ic`` lines and clock levels and of the walk's sampling, and of the walk's refusal when a state is not reached.
     - Unit tests ``test_pulse_run_starts_from_its_settled_state``, ``test_table_run_starts_from_state_zero_with_the_clock_low`` and ``test_walk_*``.
   * - 48
     - The Makefile tests set every list on the command line, so dropping ``signoff/ritog.toml`` from the Liberty's sources or the time-keeping of ``extract`` passed them. Without the latter, ``make test`` characterises twice.
     - minor
     - Fixed. The extraction is ``ritog extract``, which keeps the time of a netlist that comes out the same. A test reads the Liberty rule from ``make -pn``. The search's two cases just inside its range are tested.
     - Unit tests ``test_liberty_rule_lists_every_source``, ``test_extraction_*`` and ``test_shortest_period_at_the_ends_of_its_grid``.
   * - 49
     - The characterisation document said that every run but the divide runs starts from a settled state with a step of at most 50 ps, and that a cell without committed figures costs about as much as before. The energy check and the walk start from the start nets, the power-up run steps 100 ps, and such a cell took 5.9 and 6.4 CPU minutes against about 10.
     - minor
     - Fixed in ``doc/characterisation.rst``, Sections 2 and 7.
     - None needed.

8 Resize of ritog_tff2 for mismatch
===================================

``ritog_tff2`` passed its typical row at 50% input edges with Q's high level
at 0.901 of VDD, and failed in mismatch (case 50). It was resized so that Q and
QN are buffered from S2 alone. The change went to one reviewer who had no part
in it, with the requirements, the plan, the issue and the diff. The reviewer
found no fault in the circuit. Runs at both corners over every edge and start,
at the Liberty's ``min_period``, in 16 mismatch samples at both corners and at
4.0 GHz gave no failure, and the fault patch still held the divider's state.
Its findings are cases 51 to 55, all in documents and comments.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 50
     - The divide bench with the kit's ``mos_tt_mismatch`` section at 3.7 GHz and 50% edges from power-up failed in 7 of 16 samples (seeds 2, 7, 8, 10, 11, 12 and 14). Q, an inverter of S1, stayed under 90% of VDD early in its high window (0.842 to 0.886 of VDD), and seed 14 lost a toggle. At a 50% edge the slave's transmission gate closes before S1 reaches 0 V, and S1 rests at 0.2 to 0.4 V.
     - serious
     - Fixed. Q and QN are buffered from S2 through two-finger inverters S3 and S4, and S1 carries no output gate. All 16 samples divide, with levels of at least 0.985 and at most 0.004 of VDD, and ``min_period`` is 237.35 ps typical and 394.20 ps slow. CLK to Q grew by about 58 ps and the cell by 5 sites (the characterisation document, Section 6.4).
     - Spec rows ``tff2_divides_mismatch`` and ``tspc2_divides_mismatch`` (16 samples each), and the Liberty's ``min_period`` held by check rebuilt.
   * - 51
     - The characterisation document still gave the old cell's delays, ``min_period``, rates and second path, and said that it fails from 3.710 GHz at 50% edges, where the resized cell divides at 3.71 GHz.
     - moderate
     - Fixed in Sections 5, 6.1, 6.3 and 6.4, each table naming its run.
     - None needed.
   * - 52
     - The frame document gave the output first stages one finger, where the generator, the CDL and the extraction have two.
     - minor
     - Fixed.
     - None needed; check lvs holds the CDL to the layout.
   * - 53
     - The frame document gave the width as 64 sites, where the LEF gives 31.68 um, 66 sites.
     - minor
     - Fixed.
     - None needed.
   * - 54
     - The frame document said that Q stayed under 90% of VDD in all 7 failing samples, but in seed 14 an output period came out 801.5 ps long instead of 540.5 ps.
     - minor
     - Fixed: six level failures and one lost toggle, now given once, in the characterisation document, Section 6.4.
     - None needed.
   * - 55
     - With the feedback fault applied, a comment in the generator still said that S1 drives the forward inverter alone, and the CDL's header said that D is an inverter of S2.
     - minor
     - Fixed: the patch also changes both comments.
     - Fault ``tests/faults/tff2_q_feedback.patch``, caught by check logic.

9 Placements and the synthesiser
================================

The synthesiser and the rotated placements ``ritog_tff2_rot`` and
``ritog_tspc2_rot`` brought the cases 56 to 60, found while they were built.
The change then went to one reviewer who had no part in it, with the
requirements, the plan, the plan's review and the changed code and frame
document. The reviewer read ``ritog/synth.py``, both slice generators, the new
CDL, the sign-off configuration, the frame document, the second path and its
tests, and the routed block's flow, drew the four dividers again and ran 14
ngspice runs on their extracted netlists. The reviewer's findings are the
cases 61 to 68. The reviewer did not run DRC, LVS or ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 56
     - ``ritog_tff2_rot`` settled in state 1 as VDD ramped (1 and 10 ns ramps at the typical corner, 1, 10 and 100 ns at the slow one), so ``ritog lib`` refused it. The master latch stayed near mid-rail until VDD passed 1 V, and MB, 0.23 fF heavier than in the row cell, lost the race.
     - serious
     - Fixed. The master keeper's NMOS is 0.5 um wide in both placements, 5/3 of the slave's. Both cells then settle in state 0 at ramps of 1, 10 and 100 ns at both corners. At 0.4 um the block still failed at the slow corner with a 1 ns ramp.
     - The power-up run of ``ritog lib`` (10 ns ramp) at both corners, and check logic. The 1 and 100 ns ramps were run once and are not in CI.
   * - 57
     - The TSPC's join of F in one row, a Metal2 wire in TL from MP1's gate to the slave's last strap, also joined the slave's two pairs of F straps. Without it the rotated slave held F in two pieces (LVS: 16 nets in the layout, 15 in the schematic).
     - moderate
     - Fixed. The rotated joins draw the slave's own wire in TL.
     - Check lvs of ``ritog_tspc2_rot``.
   * - 58
     - With the slave's nearest terminals, the links crossed each other over the rail (MB and CKNB with CKPT in ``ritog_tff2``, B and CKI in ``ritog_tspc2``), and no offset of the rows was free of a clash.
     - moderate
     - Fixed. The rotated joins take the slave's far terminals, which lie over the master's in the same order.
     - Check drc of both blocks; unit test ``test_links_cross_the_shared_rail``.
   * - 59
     - Short jogs with a via merged two Via2 20 nm apart (V2.a) and left a Metal3 pad 10 nm from its own stub (M3.b).
     - moderate
     - Fixed. A jog that needs a via is zero or at least 0.61 um long, and a notch of the link's own net counts as a clash.
     - Check drc; unit tests ``test_jog_with_vias_is_zero_or_long`` and ``test_notch_of_one_net_is_a_clash``.
   * - 60
     - A stub from lane BL (CKPB at the master's transmission gate) found Metal2 and Metal3 taken above it by the row's own nets.
     - moderate
     - Fixed. Metal4, which no row uses, is the third metal of a stub. M4.c1 joined the rule table.
     - Check drc; unit tests of ``tests/test_synth.py`` and ``tests/test_rules.py``.
   * - 61
     - The rate that is compared between placements is set by the outputs' duty and level windows more than by the loop. ``ritog_tff2`` at 4.205 GHz and 50% edges fails on Q at 0.891 of VDD with every period right, while CLK to D differs by 1.4% between placements. For ``ritog_tspc2`` the loop is 1.2% slower rotated while ``min_period`` is 0.2% shorter.
     - serious
     - The placements report gives the loop's own figures beside the search (tCQ to the fed-back net, tsu and 1/(tCQ + tsu)) for each placement.
     - ``make placements``, ``doc/placements.rst``.
   * - 62
     - The placements are not drawn from identical halves. The stubs move the compacted columns (38 of the static slave's 45 columns, by up to 0.32 um), each row routes only its own nets (X1 of the TSPC runs on Metal3 in the row cell and on Metal2 in the block), and the junction areas and capacitances of nets inside the halves change.
     - serious
     - Open. The halves are to be placed once, with the stub positions reserved in both placements. The frame document, Section 6, states the difference.
     - Pending row ``plan:open:placements_same_halves``.
   * - 63
     - At the commit that the reviewer read, the Liberty and Verilog lacked both blocks, and the pending list still held their divide rows.
     - serious
     - Fixed: ``make refresh`` wrote the four dividers' Liberty and the Verilog model, and the rows were dropped with the whole ``signoff run``.
     - Checks liberty, arcs, logic and rebuilt.
   * - 64
     - The raised TSPC output straps added no usable access point: Q's own Metal2 (its N1 pad and the bar to P1) lies over the new crossings as an obstruction, and the router still reached Q at y 0.63 um.
     - moderate
     - Fixed. Q and QN carry a Metal2 port on the bar over their strap, from N1 to P1, in both placements. The routed block no longer warns of the TSPC outputs' pin access (DRT-0419).
     - Check routed; unit test ``test_tspc_outputs_carry_a_metal2_port_over_their_strap``.
   * - 65
     - The frame document referred to a placements report that did not exist, the synthesiser's docstring called every link short, while CKNB and CKPB run the height of both rows, and the blocks' CDL gave tie lengths that were not the blocks' widths.
     - moderate
     - Fixed in the frame document, Section 6, the docstring and the CDL. ``make placements`` writes the report.
     - None needed.
   * - 66
     - The second path added the later delay to the later setup, which belong to opposite senses of the data (TSPC: F rises 131.7 ps and falls 103.3 ps after CLK, the setups are under 1.03 and 5.1 ps), and a setup cannot fall below the search's floor of 1.03 ps, so a negative one is hidden. ``make rate`` left out the rotated TSPC.
     - moderate
     - Fixed in part. Each delay is paired with the setup of its own sense and the longer sum is taken, and ``make rate`` checks ``ritog_tspc2_rot`` too. The floor stays, and ``ritog rate`` says when a setup lies on it.
     - Unit test ``test_second_path_pairs_each_delay_with_the_setup_of_its_sense``; ``make rate``.
   * - 67
     - The synthesiser's tests missed its refusals, the jog's limit, the choice of a common metal and the output pins.
     - moderate
     - Fixed in part: tests of the refusal with no free metal, of the jog's limit on both sides, of the common metal in both orders and of the TSPC's pins. A test that holds the halves equal waits for case 62.
     - ``tests/test_synth.py``.
   * - 68
     - ``signoff`` gives the blocks' area over the rails' outer halves (8.00 um high), so it overstates them by 5.8% against the row cells' outline area, and in a routed block each block also takes the two end caps that ``tapcell`` puts beside it.
     - minor
     - The documents give outline areas, and the block document states the end caps.
     - None needed.

10 Repairs after the placements
===============================

The faults below were found in the released views after the placements
landed, and each was repaired with a bench of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 69
     - With CLK low, power-up left F at 0.53 of VDD and Q gave a runt at the first edge. Verilog took x to 0 as an edge.
     - moderate
     - Keeper on F. The model toggles only where CLK changes between 0 and 1.
     - Rows ``*_powerup_*``; ``tests/test_verilog_clock.py``; faults ``tspc2_no_keeper`` and ``verilog_x_edge``.
   * - 70
     - The TSPC's tables came from the first edge after the start nets, up to 5.6% short of later edges at the slow corner.
     - moderate
     - Table runs measure each arc on a later toggle.
     - Rows ``*_running_tables``; faults ``tspc2_first_edge_lib`` and ``table_first_edge``.

The last column of each table is kept up to date as the steps of the build order land.
