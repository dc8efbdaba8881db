Design review
=============

The plan was reviewed before design work started, and a second review of the plan added three cases
(C1 to C3). The first release was reviewed in turn (R13 to R21), and so was the drawn core (R22 to
R26), then the datasheet (R27) and the drawn core's vias (R28). Each finding is kept below with its failing case, its severity, the
fix, and the testbench or run that covers it. Where the fix is not complete, the row says so and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Strobing on the phi1 edge that connects Cs and Cf to o flips decisions near the threshold and
       throws the residue out of range (18 to 121 LSB).
     - breaks function
     - ``kb_clkgen`` strobes in a window that opens after the phi2 or sample switches open and
       closes 6.7 to 9.8 ns before the first phi1 switch; the window is at least three comparator
       decision times long, and the SR latch holds the decision through phi1.
     - ``clkgen`` bench (strobe delay, width and lead), ``conv`` at tt.
   * - R2
     - phi1 settling had no budget: 15 uS into 1.35 pF leaves over 1% of each step.
     - breaks dc_error
     - Follower gm of 60 uS at tt (floor 30 uS at every corner).
     - ``bufsettle`` prints ``phi1_error_mv``.
   * - R3
     - phi2 was budgeted as a small step; the follower must source up to 0.3 pC.
     - breaks buffer_settling
     - 3 uA a follower; ``bufsettle`` drives kb_sc through the real switch sequence with the
       comparator and reference mux in the loop.
     - ``bufsettle`` ``error_mv``.
   * - R4
     - Follower offset is not removed by a one-point calibration (5 to 16 LSB on a real die).
     - blocks silicon
     - The +x/-x tester procedure (``estimate_with_offset``) returns beta and an offset.
     - ``tests/test_estimate.py`` on the model; the mismatch run of ``dc`` with both procedures
       comes with release 2.
   * - R5
     - Mid-range known inputs give two roots or amplify noise.
     - breaks beta
     - Known input +0.27 V, bracket 1.25 to 1.95, a single root required (see C1 for the
       bit-order check).
     - ``tests/test_estimate.py``; ``dc`` and ``conv`` at tt.
   * - R6
     - The K model's budget did not close: MIM moves against the junction and wire capacitance,
       and switch injection of 0.4 to 0.9% a cycle adds 0.8 to 1.7 LSB.
     - breaks dc_error at corners
     - The loop model carries the moving top-plate parasitic, the o-side switch injection and the
       sampling gain, fitted once at tt by ``tools/loopfit.py``. The top-plate switches open first
       (see ``doc/failures.md``). The corners come with release 2.
     - ``dc`` and ``conv`` at tt; corners in release 2.
   * - R7
     - A replica alone cannot set Vb1; the CMFB would swing the follower current.
     - breaks buffer_settling at corners
     - PMOS pass device under a slow servo (30 kHz crossover) that returns the CMFB to nominal
       current; Cs's plate switches close on one edge.
     - ``stab`` (servo margin through an averaged model of the capacitor network).
   * - R8
     - Short transmission gates have a dead band at 1.08 V and 0 C.
     - breaks headroom_switch
     - Switches on i and o are 0.3 to 0.5 um long; node i switches are NMOS only.
     - ``switches`` includes o = 0.54 V and i = 0.43 V.
   * - R9
     - The sampled noise is kT/Ch, not kT/(Ch + Cs).
     - degrades margin
     - Noise budget restated; ratios kept.
     - The model bench (release 3).
   * - R10
     - Power was planned at 9 uW.
     - degrades margin
     - Planned 15 uW; clock enables on the code register.
     - ``power`` prints ``analog_uw``; ``total_uw`` comes with the controller in transistors
       (release 3).
   * - R11
     - Running the controller as transistors inside the macro's transient takes 15 to 23 min.
     - degrades CI margin
     - The power bench keeps d_cosim in the macro and runs the controller netlist apart.
     - Release 3.
   * - R12
     - The VM range and the threshold tolerance were misstated.
     - minor
     - Corrected in the plan.
     - ``bufgain`` and ``switches`` ranges.
   * - C1
     - The estimator rejected good dies: a valid +0.27 V stream can have a reversed stream with a
       root in the bracket (111011001100101101010111 at beta 1.72).
     - breaks calibration yield
     - Reverse-root rejection dropped. Bit order is checked instead by b1 to b3 being 1 in every
       known-input stream; one stream cannot catch a reversal, several can.
     - ``tests/test_estimate.py`` (reversed set rejected, single reversed stream documented).
   * - C2
     - With the phases stopped the Vb1 servo runs open-loop and drives Vb1 to a rail; the first
       conversions after reset can be wrong while ``valid`` already pulses.
     - breaks function after reset
     - Reset parks the loop in sample, ``preset`` holds the servo at the unit diode's gate, and
       ``valid`` and ``tvalid`` stay low for the first two conversions.
     - ``startup`` holds reset for 40 us with the inputs at 0 V; ``tests/rtl`` checks the guard.
   * - C3
     - The thresholds had to be driven at Vt, which no port provided.
     - breaks product use
     - New output ``vtout``, a second replica follower; benches drive ``vthp`` and ``vthn``
       from it through 1 kOhm.
     - Every testbench of the whole converter.
   * - R13
     - The level plan does not close at 1.08 V, ss, 0 C: node i's common mode came from 1 uA
       through rhigh, Vb1 had to reach vdd and the current sources kept -16.5 mV of margin.
     - breaks every row at ss_cold
     - Node i's common mode is set at vrefn/3 by three equal rhigh segments, so Vb1 settles
       between about 0.3 V (ff_hot) and 0.87 V (ss_cold); the standing Vb1 load is gone, the Cs
       bottom plate reaches Vb1 through a long-channel transmission gate, and the servo has a zero
       on the new Vb1 pole.
     - ``bufgain`` (margins of the buffer, the servo and the Vb1 driver at their settled point),
       ``stab``, ``switches``; the level table in ``doc/design.md``.
   * - R14
     - The preset did not reach the loop's level after a short reset, and ``startup`` held reset
       for 40 us and timed only the output common mode.
     - breaks function at ss_cold; hides start-up
     - The controller holds ``preset`` for eight cycles after reset, however short the reset, while
       the loop already runs; ``startup`` releases a one-cycle reset after a 10 us ramp and times
       Vb1, node i's common mode and the output common mode against the last conversion. The fifth
       attempt (R22, R23) converts the known input settled at every corner with one hidden
       conversion, but the row is not met (12.99, 19.46 and 18.31 us) and stays pending after five
       recorded attempts (``doc/failures.md``).
     - ``startup``; ``dc`` and ``conv`` at ss_cold; ``tests/rtl`` (preset count, hidden conversion).
   * - R15
     - The 13 mV drift after phi2 at ff_hot was leakage into a hold node pushed to ground.
     - breaks buffer_settling at ff_hot
     - Node i now sits near 0.23 V at every corner; the leakage into it at ff_hot is listed device
       by device in ``doc/design.md`` (the dummies' gate current dominates). Not fixed: with the
       servo settled, the on switches' gate current still moves node i by 3.1 mV/us through the
       bench's long phi2, and the row reads 2.31 mV at ff_hot (``doc/failures.md``).
     - ``bufsettle`` at ff_hot; ``leakage`` bench (design, no row).
   * - R16
     - ``bufsettle`` ran on the preset level and ``switches`` swept the plan's ranges, not the
       loop's.
     - hides failures at corners
     - ``bufsettle`` lets the loop run 25 cycles with the servo free before the measured step;
       ``switches`` sweeps node i from 0 to 0.45 V, node o from 0.3 to 1.0 V and Vb1 from 0.2 to
       0.95 V at every corner, a superset of the loop's range in the level table.
     - ``bufsettle``, ``switches``.
   * - R17
     - Half of the analog power was overhead (20.8 uW).
     - breaks power
     - Standing Vb1 load removed, one replica for both Vt outputs, units nearer their nominal
       current, and the clock generator's unused phi2 lines removed: 14.85 uW at tt. Not fixed:
       still above the 10 uW aimed at after three recorded attempts, and the lean clock generator
       that was to save about 1 uA was withdrawn (``doc/failures.md``).
     - ``power`` (``analog_uw``).
   * - R18
     - CI took 73 minutes on 8 cores and about 265 core-minutes.
     - blocks landing on a 2-core machine
     - One hidden conversion instead of two, a coarse and fine staircase in ``cmp`` (a third of its
       cost), and ``.ci/run`` prints its wall and CPU time. ``xtrtol=7`` cut the iterations of a
       4 us slice from 17,194 to 10,935 but stopped the converter's transients with "timestep too
       small" at switch edges, and the lean clock generator did the same; both were withdrawn
       (``doc/failures.md``). A second try with a 20 ns d_cosim output delay, a Schmitt band on the
       bridges, itl4=100, trapezoidal integration or gmin and rshunt stopped the same way. The
       ``switches`` bench (a floating top plate had stalled its operating point; now 920 instead of 860,000
       iterations), ``cmp`` (a binary search, a fifth) and ``bufsettle`` (one transient, a half)
       are cheaper. The clock generator lost its unused phi2 lines (246 instead of 296 MOS
       devices). A whole ``.ci/run`` on 8 cores took 17 to 20 minutes and 97 to 110 core-minutes
       on the machine of those runs, and ``dc`` and ``conv`` 10.6 to 13.2 and 12.8 to 14.7 minutes
       of one core at their slowest corner. Not fixed: on a slower machine, with the same iteration
       counts, the run on commit 4d9728c took 65 minutes and 375 core-minutes (``dc`` 41 to 45 and
       ``conv`` 52 to 55 minutes a corner), and a CI run on such a machine stopped at the old
       time-outs. The time-outs are now twice the slow machine's times; xtrtol and a looser reltol
       cut an 8 us slice by up to 36% of its iterations but are not used (``doc/design.md``,
       "Simulation cost").
     - ``.ci/run`` output; iteration counts in ``doc/design.md``.
   * - R19
     - The decoder's moving parasitics were 2.6 times the plan's budget.
     - breaks dc_error at corners
     - Smaller o-side top-plate switches; the loop constants are fitted once at tt on the extracted
       core (``make loopfit``) and used at every corner. The drawn array still carries about three
       times the planned 20 fF, and its Cf plates couple 7 fF a side to node i, which carries up to
       3 mV of the previous conversion onto the held input. Cf's phi2 switches are now on the s2
       lines, so Cf never floats, and the constants are fitted at the end of phi2 (``doc/failures.md``).
       With the preset of R22 and R23, dc_error is met at every corner (0.27, 0.80 and 1.83 LSB)
       and function too (0.56, 0.75 and 1.20 LSB). The parasitics are not reduced.
     - ``dc`` and ``conv`` at the three corners.
   * - R20
     - The bit-order check refused good dies at low beta with a threshold offset.
     - breaks calibration on good dies
     - The first four decisions must be one of the patterns that the map equation gives for the
       known input over beta 1.40 to 1.80 and thresholds within +-25 mV.
     - ``tests/test_estimate.py`` (grid of beta and threshold, reversed sets over the same grid).
   * - R21
     - The planted buffer fault was not a fault of the row it names.
     - test coverage
     - Kept as the listed miss (one follower's wells on vdd, 0.891 at tt); a second fault taps both
       followers' wells to vdd in the layout and drops the gain to 0.789 at tt (fault runs of the
       CI run on d1f3bcc).
     - ``follower_bulk_vdd`` (listed miss) and ``followers_bulk_vdd`` faults on ``buffer_gain``.
   * - R22
     - The preset never reached the level servo's capacitor: behind its 1.5 MOhm zero resistor it
       lagged the preset by about 3 us and stepped vsv by 87 mV at ss_cold when preset fell, and
       the known input was converted unsettled (fourteen leading ones, beta 1.924).
     - breaks beta, dc_error, function, buffer_settling and startup at ss_cold
     - While reset parks the loop, the servo capacitor is held at the unit diode's gate; during
       preset the preset loop (R23) drives it through 0.3 MOhm with the rest of the zero resistor
       shorted, so it ends at the gate voltage that the servo needs.
     - ``dc`` and ``conv`` at ss_cold (beta 1.692, 0.80 and 0.75 LSB), ``startup``.
   * - R23
     - One fixed preset current into the pass device cannot serve a need that spans three to one
       over the corners.
     - breaks startup at ff_hot and tt
     - A second pair on the servo's mirror holds Vb1 at 4.28*Vt - 2.81*vrefn during preset, fitted
       to the settled converter's cycle average at the three corners; the servo's tail is off
       meanwhile. The preset still lands 30 to 80 mV off the running mean and the step at the
       release of preset overshoots, so ``startup`` misses (14.56, 16.25 and 16.93 us, six recorded
       attempts). The bench prints the hand-over (vsz - vsv, the step on vsv, Vb1 and node i's
       common mode when preset falls), and ``startfast`` repeats it after a 0.5 us ramp and a
       one-cycle reset (``make startfast``, outside CI).
     - ``stab`` (the preset loop's margin, 60.6 to 75.2 degrees), ``startup``, ``startfast``.
   * - R24
     - Vb1's ripple puts the pass device in triode at 1.08 V, and ``bufgain`` reads the headroom at
       an averaged point that the converter never holds.
     - hides a headroom failure at ss_cold
     - The pass device (8/2 um, switched on its drain) and a 0.5 uA sink run only while the plates'
       late phi1 is high, and through reset, so Vb1 holds at the plates' own level through phi2 and
       the sample: the running Vb1 at ss_cold spans 0.768 to 0.967 V instead of 0.832 to 1.055 V.
       The ``startup`` bench prints the least margin of the pass device and the servo's output
       devices over its last conversion (row vb1_driver_headroom, at least 50 mV). Not fixed: at
       ss_cold the plates settle Vb1 at 0.93 to 0.97 V, which leaves the pass device 0.11 to 0.15 V of
       Vsd at 1.08 V against a Vdsat of at least 0.095 V, so the row reads -11.8 mV there (12.2 mV at
       ff_hot, XMs2); open after five recorded attempts (``doc/failures.md``). A 6 pF reservoir cost
       the servo its phase margin and was withdrawn.
     - ``startup`` (``vb1_driver_margin_mv``), ``bufgain`` and ``stab`` (the driver averaged at
       0.45 duty); the level table in ``doc/design.md``.
   * - R25
     - The estimator accepts known-input words that no working loop gives, such as fourteen leading
       ones, and a tester would store the wrong beta.
     - wrong calibration stored in production
     - The estimator refuses a stream whose leading run of equal decisions is longer than the map
       gives over beta 1.40 up to the model's beta at unity gain with thresholds within +-25 mV
       (four for +0.27 V), or that solves to more than that beta plus 0.02 (1.766 with the fitted
       constants), and says that the conversion is unsettled or faulty.
     - ``tests/test_estimate.py`` (the fourteen-ones word refused, a unity-gain map word with a
       -25 mV threshold accepted, each refusal alone, the R20 grid).
   * - R26
     - A clock stopped during the sample winds up the servo, and the words after it are flagged
       valid.
     - wrong codes after a clock pause
     - The servo's tail is off in every sample cycle, and the Vb1 pass device and sink run in phi1
       only; ``stab`` read 63.8, 74.2 and 61.9 degrees after this change and 60.6, 73.2 and 61.5
       with the driver of R24. The clock is to run continuously, or rst_n is
       pulsed after a stop.
     - ``make clockstop`` (tt, outside CI; ``doc/design.md``, "Clock stop").
   * - R27
     - Beta from 27 C and 1.2 V failed 2 LSB at 85 C and 1.32 V. 300 kOhm sources failed too.
     - wrong codes in use
     - The datasheet states both conditions.
     - Whole-macro runs outside CI.
   * - R28
     - Ten TopVia2 cuts of kb_sc's top-plate exits lay half outside TopMetal2.
     - breaks TV2.d
     - TopMetal2 runs 0.55 um past each cut.
     - None in CI: the kit's TV2.d misses it. One script run outside the project.
