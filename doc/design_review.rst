Design review
=============

Two sets of failing cases were raised against the plan before it was built: those of the first design review,
and a second set found by reading the plan and the specification. Each row below is a failing case that held,
with its severity, the fix the design now carries, and the test or run that covers it.
Where the part is not built yet, the row says so, and the part stands in ``signoff/pending`` until it is.

Severity is *major* where the library or a study would ship a wrong number without any check noticing, and
*minor* where a run would fail loudly or cost time.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The 10 % CLK-to-Q pushout rule needs an output edge. Flop removal passes with no Q edge, a latch's setup
       reference is negative (D to GATE falling on sg13g2_dlhq_1), latch hold fails on a later second edge, and half
       the clock gate cases never pulse GCLK.
     - major
     - A pass rule for each kind of constraint on its expected end state, with a glitch bound of 10 % of VDD. No
       crossing is normal where the rule expects the output to stay. Latch setup measures D-to-Q from the D edge.
     - ``PassRule.*``: each rule on recorded waveforms with one case just inside and one just outside, and a missing
       crossing where the rule expects none. Removal, latch setup and latch hold tables are in
       ``lib/tt_1p20V_25C``. The clock gate rules are not built yet (sg13g2_slgcp_1 is not characterised).
   * - DR-2
     - Log interpolation of ID and gm fails near VDS = 0 (NaN at 0, 5.7 % low at 75 mV), so the playback gate would
       fail every landing.
     - major
     - VDS in 10 mV steps to 0.2 V; below 0.3 V interpolate ID/VDS and gm/VDS with gds as the limit at VDS = 0. NaN
       or infinity is an error.
     - Not built yet (device tables). The Liberty table lookup already refuses NaN and points off the grid
       (``TableLookup.GarbledTableFails``, ``TableLookup.OutsideTheGridFails``).
   * - DR-3
     - PSP reports intrinsic capacitances apart from overlap and junction parts; intrinsic Cgg is 3.6 times and Cdd
       64 times too small in saturation.
     - major
     - Store terminal sums and check one point per device against an AC run.
     - Not built yet (device tables). Run ``tests/cases/review2/case4_cgg_vs_l.sp`` found cgg + cgsol + cgdol
       equal to the AC terminal capacitance of sg13_lv_nmos at every printed digit.
   * - DR-4
     - Yosys ``dfflibmap`` cannot map a flop with a library that holds only latches, scan flops or the clock gate,
       so a mapping check per per-cell library fails for four of six cells.
     - minor
     - Map one design per corner with the corner's merged library. ``make libs`` writes the merged
       ``build/lib/overdrive_CORNER.lib``.
     - Not built yet (``yosys/map.ys``); the merge is covered by
       ``LibertyMerge.MergesCellsAndRefusesDifferentHeaders``.
   * - DR-5
     - Relative bands break near zero: refinement of a table that crosses zero never ends, and findings bands call
       plain-netlist delays 5 to 11 % below the kit "shipped pessimistic".
     - major
     - Delay and slew tables are refined at 2.5 % or 1 ps, whichever is larger, for a bounded number of rounds.
       Constraint tables have a band with a 2 ps floor and at most 3 probe rounds (R2-1, R3-7). Findings bands are
       lopsided with absolute floors.
     - ``Tolerance.JustPastEachLimit``, ``Band.JustPastEachLimit`` and the ``Refinement`` and ``ConstraintGrid``
       tests; ``make audit`` on sg13g2_dfrbp_2 and sg13g2_dlhq_1 ends for every table
       (``doc/constraint_gate_tt_1p20V_25C_CELL.md``, one per cell).
       Findings are not built yet.
   * - DR-6
     - Budgets were undercounted, and low-voltage runs were costed at 16 times the nominal cost.
     - minor
     - Every bench scales its time axis by the cell's reference delay from a probe run; CI samples three fragments
       and prints each stage's time.
     - ``.ci/run`` prints the time of every stage. The low-voltage corner is not built yet.
   * - DR-7
     - A capture search with a fixed slow clock reports the clock period, not the cell.
     - major
     - Capture runs scale clock period, separation and stop time with the cell's delay.
     - Not built yet (method). See R2-3 for the change to the scaling.
   * - DR-8
     - The cache key left out nested model files and the OSDI binaries, and cached interpreted results, so a
       planted formula fault would read a clean cached value.
     - major
     - The cache holds raw observations only; the key covers the recursive include closure, the OSDI binaries,
       ``.spiceinit``, the parameters, every altered source and load, and the ngspice version.
     - ``CacheKey.ChangesWhenAnIncludedModelFileChanges``; the Cin fault (``tests/faults/cin_ns_read_as_s.patch``)
       and the pushout fault (``tests/faults/pushout_inverted.patch``) caught by signoff on the cache that the CI
       sample leaves.
   * - DR-9
     - A DC operating point cannot choose a stored state, so two leakage states with the same inputs get one value.
     - major
     - Leakage benches write the state with a transient, check Q, then read the settled supply current (R5-1).
     - ``LeakageBench.StoredStatesOfOnePairDifferAndAWrongStateIsRejected``: the pair !CLK & !D & RESET_B of
       sg13g2_dfrbp_2 gives 721.9 pW with Q high and 596.4 pW with Q low, and a run whose Q is not the intended
       level is rejected. ``HeldOutputs.JustPastTheGlitchBound`` and the ``StoredStates`` tests.
   * - DR-10
     - A temperature set with ``option temp`` is lost at the next ``reset``.
     - major
     - Model section and temperature are lines of the deck, one deck load each.
     - ``Session.TemperatureHoldsAcrossReset``: two runs of one loaded deck at 125 C around a reset give the same
       leakage, and the same deck at -40 C gives over 20 times less.

Second review
-------------

Each case was simulated on its own with a small deck in ``tests/cases/review2/``. Case R2-2 (the clock gate hold
rule accepting a clipped GCLK) did not hold, since GCLK fell with CLK at every passing separation, and it has no
row here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Constraint tables are never held to 5 % or 2 ps between grid points. Setup of D on sg13g2_dfrbp_2 at
       tt_1p20V_25C (D slew 0.0186 ns) is +5.71 ps and -35.89 ps at CLK slews 1.263 and 2.5074 ns, and -17.43 ps
       at 1.8852 ns, where interpolation gives -15.09 ps: 2.34 ps off against 2 ps.
     - major
     - Every constraint table is refined by verdicts at interval midpoints on the index lines and then gated at
       points that no table run used, cell centres among them (R3-5, R3-6, R7-5). A table that still misses after
       two rounds of added index lines is left out of the library and listed.
     - ``ConstraintGrid.*`` unit cases; CI re-proves the hold_rising rise_constraint table of sg13g2_dfrbp_2 at its
       committed gate points and fails when it misses (R7-4); the full gate of the six cells is in
       ``doc/constraint_gate_tt_1p20V_25C_CELL.md``, one per cell.
   * - R2-3
     - The capture search is timed by the prediction under test. At -40 C and 0.30 V the measured CLK-to-Q of
       sg13g2_dfrbp_2 is 4.9 us, 10 times the 27 C value, so a prediction ten times low would read as no capture
       and hide the worst miss.
     - major
     - Scale capture runs from the measured CLK-to-Q, extrapolated from the last VDD that captured, and repeat a
       failed capture with times 10 and 100 times longer before accepting it.
     - Not built yet (method). Runs ``tests/cases/review2/case3_dfrbp_*.sp``. The case stands in
       ``signoff/pending`` under ``miss:``.
   * - R2-4
     - Capacitances interpolated linearly in log L miss by 5.7 % to 10.4 % at the log midpoints of the L grid (Cgg
       of sg13_lv_nmos at 3.16 um: 31.42 fF against 28.45 fF), while CI would play back only a reduced grid.
     - major
     - Interpolate capacitances linearly in L, which misses by 0.03 % at most there, and run the CI playback gate on
       the full delivered grid with unseen points in every L interval.
     - Not built yet (device tables). Run ``tests/cases/review2/case4_cgg_vs_l.sp`` with ``case4_interp.py``. The
       case stands in ``signoff/pending`` under ``miss:``.

Later review of the constraint plan
-----------------------------------

These rows of the later review cover the constraint tables, which are built now. R3-1 (a timed path through
sg13g2_dfrbp_2 with Q_N open) is in the review of the timed paths below. R3-2, R3-3, R3-8 and R3-9 (device
tables) wait for their parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-4
     - A bisection to 0.5 ps depends on the maximum time step: a hold search of sg13g2_dfrbp_2 moved by 1.0 ps
       between 10 ps and 2 ps maximum steps.
     - major
     - Constraint runs take a maximum step of half a time unit, at which halving it moves no search by its
       resolution.
     - ``ConstraintBench.*``: at the first index point of each kind (setup, hold, recovery, removal, clock pulse,
       latch setup, latch hold) the search with half the step moves by less than its resolution.
   * - R3-5
     - A probe at a cell's centre sees the sum of both axes' curvatures, and setup is concave in one slew and convex
       in the other, so they cancel there while an edge midpoint misses.
     - major
     - Probes sit at the midpoint of every interval on the index lines; gate points sit on the index lines at one
       third and two thirds and inside every cell at unequal fractions.
     - ``ConstraintGrid.ConcaveAndConvexAxesCancelAtTheCentreButNotOnTheEdge``.
   * - R3-6
     - Full searches at probe and gate points would cost 61 searches for a 4x4 table.
     - minor
     - Probe and gate points are verdicts of two runs. The constraint budget is measured and printed.
     - Every audit prints the gate table with its run counts; ``doc/constraint_gate_tt_1p20V_25C_CELL.md`` gives them
       for each cell.
   * - R3-7
     - A search resolution scaled by the time unit (7.8 ps at tt_0p60V_m40C) can never resolve the 2 ps band.
     - major
     - Every search ends at a quarter of the band at its estimate, unscaled.
     - ``Search.NearZeroEndsAtAQuarterOfTheFloor``, ``Search.LargeValueEndsAtAQuarterOfFivePercent`` and
       ``Search.NegativeValuesUseTheirMagnitude``. The low-voltage corner is not built yet.

Review of the constraint build
------------------------------

One reviewer was given the specification, the plan and the changes that the constraint work made to it (device
parameters altered in place instead of ``alterparam`` and ``reset``, workers that keep their deck, the details of
the constraint benches, and a CI sample that rebuilds only some constraint tables), and asked to break them. The
changes were already built when the review ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - A maximum step of half a time unit gave a hold of sg13g2_dfrbp_2 (D falling, both slews 18.6 ps) of 0.00 ps
       against -22.74 ps at 0.01 units, and a CLK-to-Q reference 5.8 % low.
     - none
     - The case did not hold for our benches. The reviewer's deck ran with ngspice's default tolerances; ours run
       gear integration with reltol 1e-4 and trtol 0.15. Our search at that point gives -17.25 ps at 0.5, 0.1 and
       0.02 time units, with a reference of 220.3 ps at each (Q and Q_N both judged), and at slews 1263 and 516 ps
       -191.2 ps at 0.5 units against -193.2 ps at 0.05, within the 2.4 ps resolution.
     - ``ConstraintBench.*`` (half step at one point per kind); the runs above were made with the product's
       ``search_point``.
   * - R4-2
     - A CI sample that copies the committed constraint tables it does not rebuild leaves them unchecked, so a
       change
       of bench or model would ship stale tables while the rebuilt check passes by construction.
     - major
     - A kept table is checked by a fresh search at each of the kit's index points, warm from the kept value. A
       point
       that lands further from it than one search resolution leaves the table out of the rebuilt file and fails the
       sample.
     - ``KeptCheck.*``; ``make sample`` in CI.
   * - R4-3
     - The cache key would not cover the analysis command of a point (stop time, maximum step).
     - none
     - The case did not hold. The key of a point holds its step, stop time, maximum step, saved nodes, levels and
       point limit as well as its altered sources and loads (``Simulator::point_json``).
     - Read in ``src/spice/simulator.cpp``.

The reviewer could not show three further concerns: which index point signoff's hold item uses (it is CLK 18.6 ps
and D 516.4 ps, where the hold is -136.1 ps, so the hold fault fails on a value), whether triangle pulses match
signoff's pulse shape (signoff's pulse items pass at the points it checks), and the placement of latch recovery and
removal edges, which waits for sg13g2_dllrq_1. The reviewer also noted that the pushout fault is planted where a
search result becomes a Liberty value rather than in the pass rule, so no planted fault sits in the rule itself.

Found by the runs of this landing
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F-1
     - The slowest side state of a reset arc changes across the grid. Chosen at the middle of the grid, RESET_B to
       Q_N of sg13g2_dfrbp_2 read 390.3 ps at slew 640.8 ps and 6.6 fF where signoff found 431.7 ps from CLK=1, D=0.
     - major
     - Every point runs all side states of the output edge. The delay is the slowest state's and the transition the
       largest of any state's, because the slowest state's own transition steps where the slowest state changes and
       refinement could not meet its band there (RESET_B to Q at slew 368 ps, 3.8 fF: 22.95 ps interpolated against
       21.33 ps). A state more than 10 % or 5 ps below both at every grid point is not run between grid points.
     - ``SideState.*``; signoff's arcs items of RESET_B to Q and Q_N.
   * - F-2
     - ngspice 45 drops its ``--ready--`` status when the last progress report of a run repeats the percentage it
       sent before, so a complete run at a 4 ps maximum step ended on ``tran: 99.4%`` and was counted as failed.
     - minor
     - A transient's own progress report is accepted as its status, and the stop time decides completion.
     - ``RunFailure.ProgressWithoutReadyDependsOnTheStopTime``.
   * - F-3
     - ``reset`` after ``alterparam`` reparses the kit's model files, about 0.35 s a point against the plan's 50 ms.
     - minor
     - Points alter their sources and loads in place; only the capacitance bench still resets.
     - ``Session.AlteredWaveformsRepeatWithoutReset``.

Review of the power plan
------------------------

A fresh reviewer was given the specification and the plan for internal power, leakage and the two new cells
(sg13g2_dllrq_1 and sg13g2_sdfrbpq_1) before they were built, and asked to break it. The reviewer ran ngspice on
the kit's cells and OpenSTA's ``report_power`` on copies of the kit's library, and did not run signoff. Ten faults
came back.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5-1
     - Leakage read 5 ns after the state is written has not settled. Stack nodes recover through subthreshold
       leakage over microseconds, and 10 of the 12 states of sg13g2_dfrbp_2 differed by 29 to 59 % between two 5 ns
       windows (4171 pA then 2981 pA where the operating point gives 573.6 pA). A 2 % test first passes at a 95 ns
       hold, still 60 % high.
     - major
     - The state is held for 10^6 time units, with the time step allowed to grow to a tenth of a window after the
       edges, and two windows of 10^5 units must agree within 1 %. The reviewer proposed an operating point seeded
       from the transient instead; the long hold gives the same values with the transient alone, so the cache and the session need nothing new.
     - ``Leakage.SettledJustPastTheLimit``; signoff's leakage items, whose operating points equal ours to four
       digits (sg13g2_dfrbp_2: 567.0, 596.4 and 721.9 pW; sg13g2_dlhq_1: 317.4 and 395.0 pW).
   * - R5-2
     - The supply current alternates by about 0.7 uA between accepted points in steady state, so a window edge
       interpolated between two points reads 429 pA against 473 pA.
     - minor
     - Windows of 10^5 time units make the edges' share negligible. The recorder integrates between accepted points
       and takes a linear share of the step at the window's start.
     - As R5-1.
   * - R5-3
     - A latch recipe that opens the latch before releasing its clear writes Q = 0 where 1 is wanted
       (sg13g2_dllrq_1, GATE_N = 1, RESET_B = 1, Q = 1).
     - major
     - Every recipe releases clear and preset first and asserts them last.
     - ``StoredStates.*``: each generated sequence, run through the tests' own model of the state group, ends in its
       state, for all four cells.
   * - R5-4
     - With RESET_B = 0 and the latch open, clear and transparency disagree on the stored value.
     - minor
     - Clear and preset decide before transparency.
     - ``StoredStates.*`` counts: 12, 6, 10 and 48 states.
   * - R5-5
     - An input's energy written under one ``when`` is weighted by that state's probability in OpenSTA, which read
       the clock pin of sg13g2_dfrbp_2 at 0.144 times its power.
     - major
     - Every stored state in which the pin's rise and fall leave the stored value gets its own group and ``when``,
       so the weights add up to the share of time the pin's toggles cost no output edge.
     - ``StoredStates.PassiveStatesMoveNoOutput``; signoff's energy items of every input pin.
   * - R5-6
     - Q and Q_N of sg13g2_dfrbp_2 both hold the CLK edge's whole energy, so ``report_power`` counts it twice.
     - minor
     - None. Signoff reads each output's group against the whole run (62.14 fJ for both Q and Q_N of
       sg13g2_dfrbp_2 at 18.6 ps and 1 fF), so splitting the energy would fail it. The README states the double
       count.
     - Signoff's energy items of Q and Q_N.
   * - R5-7
     - The slowest side state of RESET_B to Q of sg13g2_dfrbp_2 at the middle point is a near tie (527.12 ps against
       527.11 ps) between states whose energies differ by 8 %, and the four states' energies span a factor of 1.38.
     - minor
     - The marked slowest state stands while it is within 2.5 % or 1 ps of the slowest, so a tie does not flip it.
       Power groups per side state are not built; the marked state's energy is written. The order can change with
       the corner: at ss_1p08V_125C the fourth state of that arc is 3.3 % slower than the marked third (806.2 ps
       against 780.7 ps), so a state slower than the mark by more than the tolerance gives the energy instead, and
       the library's header names it.
     - ``SideState.MarkedStateUnlessAnotherIsSlowerPastTheTolerance``; signoff's energy items at each kit corner.
   * - R5-8
     - Signoff checks only the sum of rise and fall energy, so a swapped rise and fall passes it.
     - major
     - Rise and fall are each compared with a hand calculation from a direct run.
     - ``EnergyBench.*``: CLK to Q rise of sg13g2_dfrbp_2 and the CLK pin's own rise and fall, each against the
       integrated supply current of a hand deck.
   * - R5-9
     - sg13g2_dllrq_1 drives Q high when RESET_B is released with the latch open and D high, and the plan had no
       arc for it.
     - minor
     - The arc RESET_B to Q (``preset``, positive_unate) with its power.
     - Signoff's arcs items of sg13g2_dllrq_1.
   * - R5-10
     - The CI budget was not recomputed for signoff on four libraries with energy and leakage.
     - minor
     - Measured on the landing's CI run.
     - ``.ci/run`` stage times.

Found by the runs of the power work
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F-4
     - Leakage from the VDD source alone misses the gate leakage that inputs held high feed into the cell: state
       D & GATE & Q of sg13g2_dlhq_1 read 304.9 pW where every source gives 347.3 pW.
     - minor
     - Every source counts, each at its own level.
     - ``Leakage.EverySourceAtItsLevel``; signoff's leakage items.
   * - F-5
     - The delay runs observed only the expected outputs, so the energy could not take out the load of an output
       that rose without being expected (Q_N on the clear arc of sg13g2_dfrbp_2).
     - major
     - Delay runs observe every output, and every output that rose through VDD/2 has its load taken out.
     - ``InternalEnergy.ChargedLoadCountsRisingOutputsOnly``.
   * - F-6
     - An input's energy of a femtojoule or less depends on where the window ends, because floating nodes draw
       charge for microseconds after the edge. SCD of sg13g2_sdfrbpq_1 with SCE low reads 0.046 fJ over our window
       of 12 time units against 0.52 fJ in signoff's run, and RESET_B of sg13g2_dllrq_1 0.072 fJ against 0.014 fJ.
     - minor
     - None yet. Both pass signoff's rough check; energies of a few fJ and more agree within 1 to 4 %. A longer
       window would need the state's own leakage taken out, since the cell's mean leakage over a microsecond is
       about as large as the tail.
     - Signoff's energy items of every input pin.


Review of the clock gate and the set-reset scan flop
----------------------------------------------------

A fresh reviewer was given the specification and the plan for sg13g2_sdfbbp_1 and sg13g2_slgcp_1 (the
statetable, the clock-gate pass rules with a pulsing related clock, the pulse-width rules, clear_preset_var from
a run, and the leakage write sequences). The build of the state model and the rules had started when the review
began; the three findings below came back before any library was written. The reviewer ran ngspice on the kit's
netlists and did not run signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R6-1
     - A pulse narrower than its input ramp never reaches the opposite rail, yet the cell may still work: on
       sg13g2_slgcp_1 at a CLK slew of 516 ps a 0.3 ns high pulse peaks at 0.81 V and GCLK still pulses whole. The
       kit's min_pulse_width tables are the full ramp (0.852, 2.085 and 4.138 ns at the three larger slews), so
       ours read 65 to 75 % lower there.
     - minor
     - None. Our width is the functional limit, which signoff's pulse items test (the cell works at it and is
       disturbed 30 % short of it); a width set by the ramp would work 30 % short too. The difference is one of
       definition and belongs to the findings against the kit's tables.
     - Signoff's pulse items of every cell.
   * - R6-2
     - The CLK high pulse width of sg13g2_slgcp_1 is how narrow a pulse GCLK still passes whole into its load,
       so it depends on a load that a table indexed by slew alone cannot show: about 70 ps into 1 fF and 0.7 ns
       into 64.8 fF at 18.6 ps slew, against the kit's 230 ps.
     - minor
     - Every pulse bench loads each output with the delay grid's smallest load (1 fF), stated in the README.
       GCLK of a clock gate usually drives a clock tree, so the table is optimistic for a heavy load.
     - ``ConstraintBench.GatedClockPulseOfSlgcp1``; signoff's pulse item of CLK.
   * - R6-3
     - Releasing RESET_B and SET_B of sg13g2_sdfbbp_1 from both asserted, the order decides Q: with SET_B
       released 0.2 ns before RESET_B, Q ends low; with 0.1 ns or less, or after, Q stays high. The plan had no
       constraint for it, while the kit ships non_seq_setup_rising and non_seq_hold_rising of SET_B to RESET_B.
     - major
     - Both are built: non_seq_setup_rising passes when Q follows the clear after SET_B's release within 1.10
       times its delay with SET_B far ahead, and non_seq_hold_rising when Q stays within the glitch bound of 1.
     - ``ConstraintBench.ReleaseOrderOfSdfbbp1``; the constraint gate on both tables.

Found by the work on these two cells
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F-7
     - The generated leakage sequences started a cell in its clear with every other input low, which for an
       active-low SET_B is preset asserted too. Releasing both at once, the state written depends on a race.
     - major
     - The start holds the clear asserted and the preset released, and the state with both asserted is reached
       by asserting them last.
     - ``ClearPreset.BothAssertedIsAStateWithTheDescribedLevels``.
   * - F-8
     - The merged library lost the quotes of a group name with spaces and the backslash before each line break
       of a quoted value, so the statetable of sg13g2_slgcp_1 came out as ``statetable (CLK GATE SCE, int_GATE)``
       with a bare multi-line string.
     - major
     - Group names other than plain words are quoted, and a quoted value that spans lines keeps its backslashes.
     - ``LibertyWriter.WritesTheClockGateStatetable`` (merges and reads the table back).
   * - F-9
     - One table for SCE of sg13g2_sdfbbp_1 under ``when "(D*!SCD)+(!D*SCD)"`` was searched with D = 0 and SCD = 1
       only. Signoff's hold item of SCE rising ran the other arrangement (D = 1, SCD = 0) and found the cell still
       failing at -324.8 ps where the table gave -341.9 ps (CLK 143 ps, SCE 1263 ps).
     - major
     - Each arrangement has its own setup and hold tables, under ``when "D*!SCD"`` and ``when "!D*SCD"``, so each
       level stored has its own limit. sg13g2_sdfrbpq_1 kept its single pair at first, which signoff passed at
       tt_1p20V_25C. At ss_1p08V_125C signoff's hold item of SCE rising (D = 1) failed at -403.2 ps against a
       table of -424.5 ps, and at ff_1p32V_m40C its setup item (D = 0) at 183.4 ps against 174.7 ps, so
       sg13g2_sdfrbpq_1 has both arrangements too, at all three corners.
     - Signoff's setup and hold items of SCE of sg13g2_sdfbbp_1 and sg13g2_sdfrbpq_1 at each kit corner.

Review of the third plan changes
--------------------------------

A reviewer was given the specification, the plan and the review record, and asked to break two changes to the plan
before they were built: cell centres and refinement rounds in the constraint gate, and the device playback gate as
a signoff configuration of its own. These rows cover the constraint gate and CI, which are built now. R7-1, R7-2 and
R7-6 (device tables) wait for their part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7-3
     - Signoff copies ``build/`` into a fault's copy of the project, and the copied CMake tree still names the
       original source, so ``cmake --build build`` there keeps the clean binary and a patched writer never runs.
     - major
     - Each fault's build removes ``build/fault`` and configures a fresh tree from ``.`` by a relative path
       (``signoff/overdrive.toml``).
     - Signoff's faults check in CI: the Cin and pushout faults caught.
   * - R7-4
     - CI on 2 cores took 43 minutes with the tt corner alone, while the kit corners, paths, device tables and the
       method are still to join it, and refinement in CI makes the sample's cost depend on the code.
     - major
     - CI proves the committed libraries again instead of refining them (``--reprove``). The sample's hold_rising
       table is searched at its committed index and gated at the committed gate points, with no probes or rounds;
       every other constraint table is kept after a verdict pair at each of its index points; delay, transition and
       power tables are run at the committed index. A committed value moved by more than a search resolution, or a
       gate miss, fails the sample.
     - ``ConstraintGrid.Reproved*``, ``KeptCheck.*``, ``Refinement.WithoutProbesAsksForTheGridAlone``;
       ``tests/stale_table.sh`` in CI; the stage times that ``.ci/run`` prints, 34.1 minutes on 2 cores in the run
       that the README's Budgets table gives.
   * - R7-5
     - Bilinear error of a table bent the same way in both slews peaks at a cell's centre at 4/3 of its value at
       the quarter points, and the gate never looked at a centre.
     - major
     - The gate takes every cell's centre as well. A gate point that misses joins the index, and the table is
       searched, probed and gated again, for at most 2 rounds, before it is left out.
     - ``ConstraintGrid.SameBendInBothSlewsMissesAtTheCentreOnly``, ``ConstraintGrid.OppositeBendsAreCaughtOnTheIndexLines``,
       ``ConstraintGrid.MissPassesAfterARoundWithTheAddedLines``,
       ``ConstraintGrid.SurfaceThatKeepsMissingIsLeftOutAfterTwoRounds``; ``make audit`` at tt_1p20V_25C
       (``doc/constraint_gate_tt_1p20V_25C_CELL.md``, one per cell), where all 79 tables pass, some after one round
       of added lines.

Found by the constraint gate work
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F-10
     - A warm search ended anywhere within one resolution above the cell, and where it ended depended on the warm
       start, so a table searched again from other starts could move by up to 1.25 % above 40 ps, past signoff's
       rebuilt bound of 1 %, and a re-proof could not hold a committed table to its values.
     - major
     - Bisection runs on the tree of intervals that halving the cold bracket gives; a warm start enters the tree
       near its guess and climbs where the ends do not straddle. A cell with monotonic verdicts ends on the same
       node from any start, so a re-proof reproduces the committed values exactly. A re-proved point is allowed the
       larger of the two values' resolutions, because a search of an older table may have ended a node higher.
     - ``Search.EveryStartEndsOnTheSameValue``, ``ConstraintGrid.ReprovedTableReproducesItsCommittedValues``,
       ``ConstraintGrid.ReprovedValueTakesTheLargerResolution``; signoff's rebuilt check of the sample.
   * - F-11
     - A table left out was reported with the worst gate error but with the text of the first missed point, which
       need not be the worst, and the report took the band at the direct value where the verdict took it at the
       interpolated one.
     - minor
     - Misses are listed worst first, and the report takes the band at the interpolated value.
     - ``ConstraintGrid.WorstOfTwoMissesInBothOrders``, ``ConstraintGrid.BandAtAGatePointIsTakenAtTheInterpolatedValue``.
   * - F-12
     - A table left out because a run or search failed, or a delay group whose run failed, ended the audit with
       status 0, so ``make sample`` would pass on a re-proof that could not run.
     - major
     - Every table or group left out sets status 1, except a kept or re-proved table that the committed library
       already lacks, which was left out and listed when that library was made.
     - ``tests/stale_table.sh`` checks status 1 on a moved value. No test makes a run fail inside a whole audit,
       so that path has been read but not run.
   * - F-13
     - The library to prove again was checked for its time unit only, so a library written in femtofarads would
       have run every delay point of a re-proof at 1000 times its load.
     - minor
     - Its capacitive_load_unit must equal the kit header's as well.
     - The bad-input case ``reprove_other_load_unit``.

Review of the fourth plan change
--------------------------------

A fresh reviewer was given only the specification, the plan and a change to it, and asked to break the change:
every run its own job, dispatched as workers return, every stage after the probe run on the workers together, and
searches that start from a verdict pair around a value predicted along their index line. The build had started when
the findings came back, and they were taken in before the change was committed. The reviewer's cases were short calculations and scripts, and no simulator was run. Three of the seven findings name
faults that the design as built does not have, and their rows say why.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8-1
     - A pair one resolution wide around an extrapolated value rarely holds the cell's value: each neighbour is off
       by up to one node and the extrapolation magnifies it (hit rates of 11 to 16 percent on smooth tables, 0 to 1
       percent on bent ones). The reviewer also took a miss across zero, an end of a node at every depth, to cost 31
       runs, past the limit of 24.
     - serious
     - Climbing past a node end whose verdict is already known costs no run, so the miss across zero costs 17 runs,
       as a cold search does. The pair is kept only where the parabola through three neighbours agrees with the line
       through two within one search resolution; elsewhere the search starts at the node two bands wide around the
       prediction. Replayed on the 75 committed tables at tt_1p20V_25C (commit 9ada61c), the pair alone took 8.28
       runs a search and this rule 7.22, against 9.23 for the earlier start from the previous value. A point that
       refinement adds starts from the pair around a parabola through the lines on either side, which interpolates
       rather than extrapolates, unless it strays four bands from the straight line (6.85 runs against 7.51).
     - ``Search.PredictionAcrossZeroStaysWithinTheRunLimit``, ``Search.PredictionInsideThePairEndsInTwoRuns``,
       ``Search.PredictionJustPastEitherEndFallsBackToTheSameValue``, ``Prediction.StartFromOneTwoOrThreeNeighbours``,
       ``Prediction.AddedPointStartsFromTheThreeNearestLines``,
       ``ConstraintGrid.PointsAddedOnAParabolaStartWithAPairNextToTheCell``; ``bench/replay_starts.cpp`` on
       ``lib/tt_1p20V_25C``.
   * - R8-2
     - A cell whose verdicts are not monotonic can pass at the lower end of a pair and fail at the upper end, a state
       that a bisection asking one margin at a time never reaches.
     - moderate
     - Verdicts are taken in the order asked (the upper end first), and a verdict outside the bracket that the
       earlier ones left is dropped, so the search goes on above the failing upper end and writes a margin at which
       the cell passes with every lower margin run failing. The reviewer proposed failing such a search; we kept the
       answer that a one-at-a-time bisection gives.
     - ``Search.InvertedPairOfACellThatIsNotMonotonicEndsAboveTheFailure``, ``Search.VerdictsAreTakenInTheOrderAsked``.
   * - R8-3
     - A search on an index line that fails would leave the points after it waiting for a value that never comes.
     - moderate
     - Holds as built: a search that fails, by a run or by its run limit, ends its whole table, which is left out
       and listed; runs of it still out are dropped when they return.
     - ``ConstraintGrid.CellThatNeverPassesFailsTheTable``, ``TrialFeed.RunThatFailsInFlightEndsItsOwnTableOnly``.
   * - R8-4
     - With one-point jobs a worker keeps its deck across jobs, and after ngspice asks to exit the next job of that
       deck would land on a dead session.
     - moderate
     - Holds as built: a worker whose ngspice asked to exit replies and ends, and the pool starts a fresh one with
       no deck loaded before it gives that slot another job. The run that exited counts as failed.
     - ``Session.UnrecoverableDeckRestartsTheWorker``, ``Pool.RepliesComeBackAsWorkersFinishAndAFailureStaysWithItsJob``.
   * - R8-5
     - CI is past its shares on 2 cores before the remaining parts join: 609 s of tests against 10 minutes and
       1,658 s of sample against 15, in the plan's measured column.
     - serious
     - The re-proof starts each search with a verdict pair around the committed value, so a point that has not
       moved costs two runs (72 searches of 2 runs in the sample, 7.0 runs before), and every stage shares the two
       workers. The sample took 1,028 s in the CI run of commit d3e7ce1, against 1,113 s in that of commit 36546bd,
       and is still past its share. Both workers are busy throughout, so only fewer runs can shorten it, and that
       stays open.
     - The stage times that ``.ci/run`` prints (README, Budgets).
   * - R8-6
     - Counts that a report gives could depend on the workers if they were taken as runs are asked for, and a
       comparison of two libraries would trip on their differing command lines.
     - minor
     - Runs are counted as their results are supplied, so a table that completes reports the same counts for any
       worker count and order. A table left out after a failed run can still report more or fewer runs, depending
       on what was in flight when it failed. The benchmark compares the libraries without their command line; the
       run id hashes decks and models, not the workers.
     - ``TrialFeed.TablesDoNotDependOnWorkersOrReturnOrder``; ``bench/throughput.sh``.
   * - R8-7
     - With every stage on the workers together, a cell whose leakage fails still runs its power tables, and the
       change did not say what is written.
     - minor
     - Holds as built: each energy table takes out the leakage and is left out and listed when the cell's leakage
       failed, and a cell left out by its leakage or capacitance runs is left out whole; its other runs are only
       wasted. This path has been read, not run.
     - None runs it.

Review of the timed paths
-------------------------

A fresh reviewer was given only the specification, the plan and a change to it: the test design, the Yosys
mapping, the OpenSTA scripts, the transistor-level deck made from the mapped netlist, the comparison of path delays
and one SDF entry against its table. The reviewer ran OpenSTA, Yosys and ngspice on a prototype of the design at
tt_1p20V_25C while the build went on, and the findings were taken in before the change was committed. R3-1 comes
from the earlier review, and its fix is the one that stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - CLK-to-Q of sg13g2_dfrbp_2 moves with Q_N's load, which a table indexed by Q's load cannot follow. With both
       outputs loaded alike, the table was 6.1 percent optimistic with Q_N open and 10.0 percent pessimistic with
       Q_N at 0.6 pF.
     - major
     - Q_N is held at 10 fF while Q is timed, and Q's tables are refined to 0.5 percent. No value lies within 5
       percent of both ends (ratio 1.1059), so this class takes a 6 percent bound.
     - ``OtherOutputLoad.QWithinTheClassBandFromQnOpenToItsMaxCapacitance`` at three corners, commit 1e457cb: worst
       +5.40 percent.
   * - R9-1
     - ``report_checks -to X -fall_to X`` reports the worse of the two edges, and the JSON report does not say which
       edge it holds, so q_both fall was read as its rise (+13.5 percent) and lockup_q fall +22.5 percent.
     - major
     - Each report names its edge alone (``-rise_to`` or ``-fall_to``). The arrival and slew are taken again from
       the driver pin's edge-specific properties, which must agree with the JSON to its four digits, so a report of
       the other edge fails. This is how the fault was found during the build, before the review came back.
     - ``StaReport.PreciseArrivalMustAgreeToFourDigits``; every row of ``build/reports/paths_tt_1p20V_25C.md``.
   * - R9-2
     - A gate on the signed error (STA - ngspice) / ngspice would never fail a table that is too fast, and the
       design sits on the negative side (-5.85 percent with Q_N open).
     - major
     - The gate takes the absolute error.
     - ``PathGate.JustPastTenPercentFailsAndJustInsidePasses`` (both signs), ``PathGate.WorseOfTwoUnequalEndsInBothOrders``
       (+3 against -7 percent).
   * - R9-3
     - A check for left-over flops and latches alone cannot fail: ``dfflibmap`` emulates a flop that the library
       lacks (set and reset together, a falling clock, an enable) with library flops and ``$_MUX_`` or ``$_NOT_``
       gates.
     - major
     - The library holds sequential cells only, so the Yosys script fails on any cell of Yosys's own library left
       after mapping and lists them.
     - ``PathTools.FlopThatTheLibraryCannotMapFailsYosys`` (set and reset together, 2 ``$_MUX_`` and 4
       ``$_NOT_`` left), ``PathTools.FallingEdgeFlopFailsYosys`` (one ``$_NOT_``).
   * - R9-4
     - Without ``sta_preset_clear_arcs_enabled`` OpenSTA writes every RESET_B and SET_B IOPATH as 0, reads it back
       without a warning, and a check of CLK-to-Q alone passes.
     - major
     - The SDF check compares five entries with their tables: CLK-to-Q rise and fall and RESET_B-to-Q fall of the
       flop with Q_N open, and SETUP of D rising and falling of the flop that the toggled input feeds.
     - ``PathTools.ResetArcsLeftOutOfTheSdfFailTheCheck`` runs a copy of the OpenSTA script without the variable.
   * - R9-5
     - Corners come from whatever lies under ``lib/``, so a kit corner without libraries is neither timed nor named.
     - minor
     - ``make paths`` names each kit corner it does not time and fails unless that corner stands on
       ``signoff/pending``. A low-voltage corner is timed once its libraries are under ``lib/``.
     - ``make paths`` in CI prints the two kit corners it did not time.
   * - R9-6
     - The budget: about 100 s of one core per corner, so three kit corners would take most of the 3 minutes on
       2 cores. The reviewer also found that ngspice ignores ``OMP_NUM_THREADS`` and runs two threads.
     - minor
     - The workers already set ``num_threads=1`` in each session, and the run at tt took 47 s of one core at a
       maximum step of a quarter of the longest path. The same run at a tenth of that step moved no delay by
       more than 0.01 ps and took 74 s.
     - CI's printed stage time for ``paths``.
   * - R9-7
     - At 0.6 V the stated 80 ps slews lie below the scaled delay index, and OpenSTA would extrapolate on every
       launching arc.
     - minor
     - A stated slew outside the slews of any delay table of the library is an error. A low-voltage corner will
       need its own slews in the bench when its libraries land.
     - ``PathTools.StatedSlewOutsideTheTablesFails`` at tt with a 5 ps slew. No low-voltage library exists yet.
   * - R9-8
     - With reset arcs enabled, OpenSTA merges the RESET_B-to-Q slew into the Q nets, which moves clocked arrivals
       (latch_q fall from 394.4 to 395.3 ps in the reviewer's run).
     - minor
     - Paths are timed with reset arcs disabled, and the variable is set only before ``write_sdf``.
     - The JSON and property cross-check of R9-1 at every end.

OpenSTA's ``write_sdf`` writes no check for the ``non_seq_setup_rising`` and ``non_seq_hold_rising`` tables of
sg13g2_sdfbbp_1 (SET_B against RESET_B), and ``report_annotated_delay`` lists the hold as not annotated after the
round trip. ``make paths`` now adds both checks itself (R10-4 below).

Review of the fourth plan changes
---------------------------------

A held-out timed design and a study of where a constraint run spends its CPU led to three changes: the set-up
sequence of a bench deck simulated once as a snapshot, pin capacitance taken at a stated slew, and a floor for the
capture search of the method. One reviewer was given the specification, the plan and the review record, and asked
to break them. R10-3 and R10-4 came with the pin capacitance and SDF work, and R10-1 and R10-5 with the set-up
snapshot. R10-2 belongs to the capture search of the method and waits for it, apart from the leakage benches'
abstol, which came with the snapshot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10-1
     - A snapshot required to settle every node within 1 mV over its last time unit never settles on
       sg13g2_dfrbp_2: net9, between two off NMOS and pushed to -0.20 V by an edge, still moves 1.29 mV at
       tt_1p20V_25C twelve time units after the last edge, falling off as about 1/t. Every deck would fail.
     - critical
     - The snapshot ends exactly where a whole-sequence run would begin its lead-in, half a time unit before the
       earliest timed edge, so the state is the one the sequence reaches, drift included. Only the outputs, which
       see the point's loads, must have moved by no more than 1 mV over the last time unit. The state is part of
       each point's deck text and so of its cache key.
     - ``Snapshot.AnOutputPastTheSettleBoundFailsIt`` (1.1 mV fails, 0.9 mV passes, both orders of two outputs),
       ``Snapshot.AnInternalNodeStillDriftingDoesNotFailIt`` (2 mV), ``Snapshot.AFailedSnapshotFailsEveryPointOfItsDeck``,
       ``Snapshot.APointIsNeverRunFromAStaleSnapshot``; setup and hold of sg13g2_dfrbp_2, latch setup of
       sg13g2_dlhq_1 and the enable latch of sg13g2_slgcp_1 against whole-sequence runs within 0.06 ps.
   * - R10-2
     - In the capture search a snapshot that has not settled is an error, while only "does not capture" leads to
       the retries at 10 and 100 times the time. At the 0.05 V floor an NMOS of the cells carries 0.155 pA, below
       ngspice's default abstol of 1 pA.
     - major
     - The capture bench will run its whole sequence (not built yet). ``decks/leakage.sp`` sets abstol to 1 fA. At
       tt_1p20V_25C and ff_1p32V_m40C that moved no state of sg13g2_dlhq_1 by more than 3e-5 percent, because its
       currents there are 250 to 560 pA. It matters near threshold.
     - ``LeakageBench.DeckLowersTheCurrentFloorToOneFemtoampere``; the capture half comes with the method.
   * - R10-3
     - With ``rise_capacitance_range`` written, OpenSTA 3.1 takes the range in place of ``rise_capacitance``, so its
       late analysis used 4.47 fF for CLK of sg13g2_dfrbp_2, and sg13g2_buf_1 into 4.47 fF is 11.4 percent slower
       than into the real pin. A stated slew of 18.6 ps gives 2.77 fF rise and 2.72 fF fall, below signoff's charge
       over the whole swing (3.75 fF) by more than its factor of 1.35.
     - major
     - No range is written. The current is sized so that the pin takes one stated slew per corner between the
       slew thresholds (40, 70 and 40 ps at tt, ss and ff), repeated at most 4 runs until it is within 5 percent.
       At 40 ps CLK of sg13g2_dfrbp_2 reads 2.974 fF rise and 2.882 fF fall. D of sg13g2_sdfbbp_1 at
       ss_1p08V_125C meets signoff's bound at no slew that the buffer can give it, keeps the slow ramp and is listed.
     - ``BufferCheck`` at tt on CLK of sg13g2_dfrbp_2 and D of sg13g2_dlhq_1, both edges: the written values load
       the buffer within 0.63 to 0.90 percent of the real pin and the slow-ramp values miss by 3.67 to 4.41 percent.
       ``LibertyWriter.WritesWhatTheParserReadsBack`` (no range). signoff arcs at the three corners.
   * - R10-4
     - A pending row for another tool's limit under a new key without the ``tool:`` prefix fails signoff's lock
       check ("1 pending rows are not on the locked list").
     - major
     - The one such row, OpenSTA's missing release-order checks, stood under a new key with the ``tool:`` prefix,
       which signoff reads as a fault of signoff itself. ``make paths`` now writes both checks into the SDF from our
       tables, so the row is gone. A later limit of another tool goes under the locked key of the part it limits
       (``paths:sdf`` for the SDF), and a part left out under ``miss:*``.
     - ``PathTools.ReleaseOrderChecksOfTheScanFlopReachTheSdfAndOpenSta``; ``signoff lock`` and signoff's lock check
       in CI.
   * - R10-5
     - The budgets did not add up. A fresh build of the program takes 127 s on 2 cores, so the two device faults
       alone would take 254 s of the device stage's 360 s, and the snapshot divides only part of a corner's cost.
     - major
     - Fault builds run ``make build`` into a fresh tree at the depth of ``build/cmake``, with ccache and
       ``CCACHE_BASEDIR`` at the root, so only the unity unit that a patch touches compiles. A corner is built and
       committed one cell at a time (``make audit CORNER=... CELLS=...``), and its cost is restated from measured
       CPU a run.
     - CI of commit 68e3809 on 2 cores: faults 79 s where they took 161 s, each fault 17 s to build and run from the
       sample's cache. The README's Budgets give the measured full audit of sg13g2_dfrbp_2 and the corner estimate.

Found by the snapshot work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SN-1
     - Starting a point with ``uic`` leaves the nodes that the PSP devices make for themselves (``#gp``, ``#si``,
       ``#noi``) at 0 V, because ngspice makes them after it reads the deck and no ``.ic`` can name them. In a
       hand-written setup deck of sg13g2_dfrbp_2 at tt_1p20V_25C, Q crossed half VDD within 0.02 ps of the start.
     - major
     - Points start without ``uic``: ngspice solves the operating point with every node of the ``.ic`` held, so the
       devices' own nodes agree with the snapshot, and then lets go. The same deck gave CLK-to-Q within 0.006 ps of
       its whole sequence.
     - ``Snapshot`` tests against whole-sequence runs; ``Session.StateHoldsEveryNodeAtTheEnd`` (no ``#`` node in a
       state).
   * - SN-2
     - A constraint boundary that the snapshot moves by 0.035 ps can end a product search one bisection step away,
       where a trial falls between the two boundaries: setup of sg13g2_dfrbp_2 ended at 124.475 ps from the
       snapshot and 125.707 ps with the whole sequence, at a resolution of 1.56 ps.
     - minor
     - None needed, because both are correct within their resolution and a re-proof accepts a point within one
       resolution. The comparison tests search to about 0.01 ps instead.
     - ``Snapshot.SetupOfDfrbp2AgainstTheWholeSequence`` and the three like it; the re-proof of tt_1p20V_25C in the
       README.

Found by the pin capacitance and SDF work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PC-1
     - One repeat at a current scaled by the first run's time left pins off the stated slew, because the Miller
       charge drawn through the pin grows as the pin slows. In a sweep of every pin at tt at 20 to 60 ps, D of
       sg13g2_dfrbp_2, D of sg13g2_dlhq_1, RESET_B of sg13g2_sdfbbp_1 and others still took 5.1 to 7.0 percent too long
       after it.
     - minor
     - Later repeats follow the last two runs in log time against log current, for at most 4 runs, and a pin still
       off leaves its cell out with the reason. The repeat current comes from the times, never from the
       capacitance, so C = I t / V is applied once.
     - ``PinCapacitanceSizing.MillerChargeThatGrowsWithTimeConverges``,
       ``PinCapacitanceBench.TwiceTheGuessStillTakesTheStatedSlew`` (CLK of sg13g2_dfrbp_2 from a guess of half its
       value, 3 runs), ``PinCapacitanceBench.APinStillOffItsSlewAfterTheLastRunFails``.
   * - PC-2
     - OpenSTA's ``read_sdf`` annotates a ``RECOVERY`` entry between SET_B and RESET_B onto the non-sequential setup
       without a word, ignores a ``negedge SET_B`` entry without a word, and ``report_annotated_check`` has no row
       for non-sequential arcs, so a wrong added check could pass the round trip.
     - minor
     - ``sta/read_sdf.tcl`` lists every non-sequential arc with its annotation and value, and the run fails unless
       each added check is annotated once with the value in the file.
     - ``SdfReleaseOrder.OpenStaMustAnnotateTheSdfValues`` (an unannotated arc, a missing arc, a swapped value and
       a garbled line).

Found by the findings
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F-14
     - The delay and transition tables started from the header's template, whose loads end at 0.3 pF, while the
       kit ships sg13g2_dfrbp_2 on its own loads up to 0.6 pF. The first findings run at tt_1p20V_25C had 308
       clock-to-output and 56 reset-to-output points of the kit past the end of our index, missing from ours.
     - serious
     - A cell's delay tables start from the loads of the kit's own tables of that cell at the corner. The probe run
       and the point where the slowest side state is checked stay on the template, so that no time axis moves and
       the constraint runs in the cache stay valid.
     - ``KitTableLoads.ACellsOwnLoadsReachPastTheHeader``; ``make findings`` on the committed libraries.


Review of the state histories of constraint benches
---------------------------------------------------

Constraint tables taken from one state history were optimistic where a node floats in the held state. One
reviewer was given the specification and the plan of the fix (a margin passes only under every history of its
bench) and asked to break it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SH-1
     - Tables from one state history: sg13g2_dlhq_1 latch setup 5.6 ps optimistic from a settled state,
       sg13g2_sdfbbp_1 SCE hold 6.7 ps after SCE selected SCD.
     - serious
     - Each table is the worst of its bench's histories.
     - ``StateHistory`` tests, kit corners audited again.
   * - R39-1
     - A pulse after the recent write misses a pulse after the settled state: sg13g2_dlhq_1 setup_falling
       fall_constraint at 18.6 ps slews needs 78.37 ps at ss_1p08V_125C against 76.39 ps from the plan's worst
       history.
     - serious
     - Pulses start from the settled state, and each input is also held at its other level until the state
       settles, then returned; the recent write keeps its own history.
     - ``StateHistory.HistoriesOfALatchBench``; the gate reports list the histories near each table.
   * - R39-2
     - A pulse one settle time before a timed ramp of 4.18 ns would overlap it.
     - minor
     - None needed: the earliest timed edge starts one settle time after the last set-up edge, whatever its ramp,
       and a waveform whose times do not increase is refused.
     - ``StateHistory.SettledHoldMovesTheStepsAfterIt``.
   * - R39-3
     - The plan undercounted histories (up to 14 a bench) and gave no figure for a corner or the sample.
     - minor
     - Budgets restated from measured runs.
     - CI's printed stage times; the README's Budgets.


Review of Q's transition against Q_N's load
-------------------------------------------

Q's transition tables of sg13g2_dfrbp_2, made with Q_N on 10 fF, sat near the top of Q's transition over Q_N's
loads. A fresh reviewer was given the specification, the plan and a proposal: a class bound of 10 percent or 2 ps
for Q's transition against Q_N's load, and each point taken as the middle of the window that four runs allow (Q_N on
10 fF, 6.8 fF, 0.6 pF and like Q). The proposal went out before any product code was written, the code was written
while the review ran, and the libraries were made after it came back. The reviewer ran ngspice probes of its own
outside the tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R47-1
     - At tt 0.6 V the spread of RESET_B to Q's transition over Q_N's load needs 12.2 to 14.2 percent, past the
       class's cap of 10 percent, and Q's transition peaks with Q_N near 10 to 22 fF instead of 6.8 fF.
     - major
     - None yet. The low-voltage corners are not built. When they are, Q's tables of sg13g2_dfrbp_2 that miss will
       be left out and listed with their measured spread, and the bound stays at 10 percent. The row stands on
       ``signoff/pending``.
     - The reviewer's probe alone (200 ps slew, Q on 1 fF, ten Q_N loads).
   * - R47-2
     - At tt 0.6 V and -40 C, Q's delay with Q_N on 10 fF is 8.0 percent above the run with Q_N on 0.6 pF (RESET_B
       to Q) and 6.7 percent (CLK to Q fall), past the delay class's 6 percent.
     - major
     - None yet, as for R47-1, on the same row of ``signoff/pending``.
     - The reviewer's probe alone.
   * - R47-3
     - Runs at trtol 0.15 read Q's transition up to 0.49 ps long. At ss, RESET_B to Q, Q on 1 fF, a window
       from such runs put the table 10.11 percent above a run converged in its step (issue 51).
     - major
     - A window narrower than 1.5 ps comes from runs at trtol 0.001. The test judges each comparison above 0.8
       of its bound by such a run.
     - ``OtherOutputLoad.QClearTransitionAtSsAgainstConvergedRuns`` and
       ``OtherOutputLoad.QTransitionFromQnOpenToItsMaxCapacitance``.
   * - R47-4
     - Refinement judges the combined transition at cell centres to 0.5 percent or 1 ps, and 1 ps is about four
       times the slack there.
     - minor
     - Not changed. The delay's refinement already gives Q's tables their index, and the reviewer's interpolation
       at index-line midpoints reached 0.85 of the class band and 0.80 of the alike band. The test runs points
       between index lines at every kit corner.
     - ``OtherOutputLoad.QTransitionFromQnOpenToItsMaxCapacitance``, slews of 38.1 ps and loads of 2.4 and 6.8 fF.
   * - R47-5
     - The stated reason overstated the need: at tt and ff the 2 ps floor covers the spread, and only ss needs
       more than 5 percent (worst 9.07 percent).
     - minor
     - The README's Known limits give the reason from ss, with the floor.
     - The test prints the widest point and the bound it needs.
   * - R47-6
     - The sweep stopped at Q on 46.8 fF and did not run slews between 174 and 1263 ps. sg13g2_sdfbbp_1 has the
       same output stage, and keeps both outputs alike.
     - minor
     - None. The spread falls to 1.4 percent by 46.8 fF. The reviewer's probe of sg13g2_sdfbbp_1 at ss (18.6 ps,
       Q on 1 fF) found a transition ratio of 1.085, inside 2 ps, and a delay ratio of 1.038.
     - The reviewer's probe alone; no test loads Q_N of sg13g2_sdfbbp_1 open or at its max_capacitance.
