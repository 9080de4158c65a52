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
       crossing is normal where the rule expects the output to stay.
     - Not built yet (constraints are not characterised). Planned: one test per rule with a separation just inside
       and just outside.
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
     - Yosys ``dfflibmap`` cannot map a flop with a library that holds only latches, scan flops or the clock gate, so
       a mapping check per per-cell library fails for four of six cells.
     - minor
     - Map one design per corner with the corner's merged library. ``make libs`` writes the merged
       ``build/lib/overdrive_CORNER.lib``.
     - Not built yet (``yosys/map.ys``); the merge is covered by ``LibertyMerge.MergesCellsAndRefusesDifferentHeaders``.
   * - DR-5
     - Relative bands break near zero: refinement of a table that crosses zero never ends, and findings bands call
       plain-netlist delays 5 to 11 % below the kit "shipped pessimistic".
     - major
     - Refine only delay and slew tables, at 2.5 % or 1 ps, whichever is larger, for a bounded number of rounds.
       Findings bands are lopsided with absolute floors.
     - ``Tolerance.JustPastEachLimit`` and the ``Refinement`` tests; ``make audit`` on sg13g2_dfrbp_2 and sg13g2_dlhq_1
       ends with every table within the bound. Findings are not built yet.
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
       ``.spiceinit``, the parameters and the ngspice version.
     - ``CacheKey.ChangesWhenAnIncludedModelFileChanges``; the Cin fault (``tests/faults/cin_ns_read_as_s.patch``)
       caught by signoff on a warm cache.
   * - DR-9
     - A DC operating point cannot choose a stored state, so two leakage states with the same inputs get one value.
     - major
     - Leakage benches write the state with a transient, check Q, then read the settled supply current.
     - Not built yet (power and leakage).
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
     - Our own check searches every constraint table directly at unseen midpoints and in the last interval of each
       axis, held to 5 % or 2 ps, and adds index points where it misses.
     - Not built yet (constraints). Runs ``tests/cases/review2/case1_dfrbp_setup_*.sp``. The case stands in
       ``signoff/pending`` under ``miss:``.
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
