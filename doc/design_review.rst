.. ==========================================================================
.. design_review.rst  Review findings of the LDO and their coverage
.. ==========================================================================

=====================================
kensize LDO: design review coverage
=====================================

1. Findings
===========

The plan and the built cells were read in five reviews. R1 to R12 are the
findings of the first plan review, whose readers each stopped at five serious
faults, so every R finding is graded serious. C1 to C3 are cases of a second
reading of the plan. M1 to M7 are findings on the cells of step 1 and the loop
model of step 2, P1 to P4 are findings on the changed plan, and Q1 to Q7 are
findings on the regulator at schematic level. The table below
gives, for each, the failing case, its severity, the fix or the reason why none
is in yet, and the test or run that covers it. A fix that waits for a part not
built yet names its step, and its open item stands in ``signoff/pending`` under
the name given. Test names are those of ``tests/``, and a test marked as a
listed miss fails by design and is counted in the README's listed misses.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 33 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The loop cannot be broken inside a four-port cell, so no phase margin
       can be measured
     - serious
     - Fixed at schematic level: the top cell ``ldo`` has the fifth port
       VSENSE, and ``benches/loop.spice`` injects Tian's voltage and current
       between VOUT and VSENSE. A second break of the loop, an inductor and
       capacitor with a replica divider (``benches/loop_lc.spice``), agrees
       with it to 0.01 degrees at tt, 10 uA and 10 mA. The layout is not
       drawn.
     - ``make check-tian`` and the planted fault ``tian_swapped``; rows
       ``phase_margin`` and ``unity_gain`` on the schematic at every corner;
       later on the extracted cell (``kensize:cell:ldo``,
       ``ldo:spec:phase_margin``)
   * - R2
     - The sizer stops on a limit at one corner, before extraction
     - serious
     - Every row scored at its worst corners, wiring capacitance of the last
       extraction added, confirmation at every corner, non-zero exit with the
       design file untouched. Not built: no sizer yet (step 3).
     - later: sizer test on an infeasible specification
       (``kensize:study:sizer``)
   * - R3
     - The xschem netlist holds an absolute path, so a rebuild never matches
     - serious
     - Fixed for the cells: ``scripts/netlist.py`` drops the ``sch_path`` and
       ``sym_path`` lines and writes a generated-by line, and every size
       comes from ``design/ldo.toml`` through ``kensize render``. The
       regulator schematic follows in step 3.
     - ``test_render.py::test_render_equals_committed_views`` and
       ``test_netlist_equals_committed_netlists``, each started from two
       folders; ``[[rebuilt]]`` in ``signoff/ldo.toml`` against
       ``make rebuilt``
   * - R4
     - An ideal 10 mA sink breaks the start-up bench
     - serious
     - Fixed: the start-up load is a resistor that draws the load current at
       1.2 V (``benches/startup.spice``). The dc, dropout, loop and load-step
       benches draw their load through a source that falls to zero as VOUT
       falls to ground, so no operating point holds VOUT below ground through
       the load.
     - rows ``startup_low`` and ``startup_high`` on the schematic at every
       corner with no load and 10 mA (``doc/design.md``, section 9); later
       on the extracted netlist (``ldo:spec:startup_low``)
   * - R5
     - The CI time budget is wrong by its own arithmetic
     - serious
     - Budget of 90 CPU-minutes for the parallel parts, and the job timed on
       a clean clone pinned to two cores once every bench has landed.
     - the clean-clone runs of commit 8941a4b: 12 min 37 s pinned to two
       cores and 6 min 32 s on eight, 20.6 and 23.2 CPU-minutes (README,
       section 4)
   * - R6
     - Overshoot is read against an output that has not settled
     - serious
     - Fixed: ``benches/load_step.spice`` reads both deviations against the
       operating point at 0.1 mA, and each settling time against the
       operating point at its new load; an output that has not settled by
       the end of its window gives no figure, and both settling figures are
       in ``may_fail``.
     - rows ``load_undershoot`` (missed,
       ``ldo:spec:load_undershoot/schematic``) and ``load_overshoot`` (met)
       on the schematic at every corner; ``tests/test_regulator_benches.py``
   * - R7
     - Zero load is never checked for stability
     - serious
     - Start-up rows at zero load, no-load phase margin as a stretch row
       and as the own row ``phase_margin_no_load_min`` of 45 degrees (C3).
     - start-up rows, ``startup_ripple`` and ``phase_margin_no_load_min`` at
       zero load on the schematic at every corner, all met;
       ``kensize:stretch:phase_margin_no_load`` recorded on the schematic
   * - R8
     - Agreement misses could fall outside the locked pending list
     - serious
     - The locked list keeps ``kensize:*`` for the project's own rows.
     - now: signoff's lock check in every CI run
   * - R9
     - Headroom is budgeted at 1.6 V, but dropout runs the block at 1.388 V
     - serious
     - Fixed at schematic level: the headroom of every branch at 1.388 V and
       ss_cold is worked in ``doc/design.md``, section 3, and the dropout
       bench gives 173.7 mV at ss_cold with node S at 0.130 V.
     - row ``dropout`` on the schematic at every corner; later on the
       extracted cell (``ldo:spec:dropout``)
   * - R10
     - A class-A second stage cannot meet the load step
     - serious
     - Partly fixed: the second stage is an OTA whose tail follows the pass
       current, and two detectors of VOUT, off at DC, sink and source node S
       and pull VOUT during fast edges (``doc/design.md``, section 11), inside
       29.7 uA of quiescent current. The overshoot rows are met; the
       undershoot is missed by a factor of 1.4 to 2.1, because the detector
       needs a dead zone that mismatch cannot close and C_L alone holds
       150 mV for only 17.5 ns. Ten attempts are in ``doc/attempts/``.
     - rows ``load_undershoot`` (missed,
       ``ldo:spec:load_undershoot/schematic``) and ``load_overshoot`` on the
       schematic at every corner
   * - R11
     - The sizer's run count takes all of a work step
     - serious
     - One ngspice invocation per trial and corner. Not built: no sizer yet
       (step 3).
     - later: sizer report counting invocations per trial
       (``kensize:study:sizer``)
   * - R12
     - Steps 4 and 5 do not fit in three hours
     - serious
     - Steps 4 and 5 split, one step per issue.
     - now: issue sizes of the work plan
   * - C1
     - A 10 mA load that stops and restarts 1 us later collapses the output
     - serious
     - Built: ``benches/load_restart.spice`` runs 0-10-0-10 mA with gaps of
       0.1, 1 and 10 us and 100 ns edges against the DC output at 0.1 mA. It
       collapsed the output to 0.06 V (1177 mV of undershoot). The output
       pull-down of the overshoot detector now brings VOUT back within the
       gap, so node S stays near its no-load value, and the undershoot sink
       pulls it down at the next edge (``doc/design.md``, section 11.4).
     - own rows ``restart_undershoot`` (missed, 347.1 mV at ss_hot,
       ``ldo:spec:restart_undershoot/schematic``) and ``restart_overshoot``
       (met, 115.0 mV) at every corner, gap and supply end on the schematic;
       ``tests/test_supply_benches.py``
   * - C2
     - Stability is signed off with no load capacitance
     - serious
     - Fixed: the greatest load capacitance is 150 pF, stated in the port
       tables of the README and ``doc/design.md``. RC2 was shortened to
       0.4 um and the SCDM cut to three cells, so the loop gain above the
       zero of RC2 stays 6 dB below unity and 150 pF no longer moves the
       crossing to 17 MHz (``doc/design.md``, section 10). The loop,
       load-step and start-up benches run with none and with 150 pF.
     - own rows ``phase_margin_cload`` (46.9 deg at ff_cold, no load),
       ``unity_gain_cload``, ``load_undershoot_cload`` (missed, as
       ``load_undershoot``), ``load_overshoot_cload``,
       ``startup_low_cload`` and ``startup_high_cload`` at every corner on
       the schematic; ``doc/attempts/load_capacitance.md``,
       ``tests/test_gain_margin.py``
   * - C3
     - A regulator that oscillates at no load can pass the start-up rows
     - serious
     - Built on the schematic: a no-load phase margin of 45 degrees and a
       start-up ripple of 5 mV over 200 to 300 us, a window of 100 us after
       the output has settled. Both on the extracted netlist wait for the
       regulator's layout.
     - own rows ``phase_margin_no_load_min`` (61.9 deg at ff_cold) and
       ``startup_ripple`` (0 mV) at every corner on the schematic;
       ``tests/test_regulator_benches.py``; later
       ``kensize:case:no_load_stability``
   * - M1
     - The printed loop model disagrees with its own circuit (48.3 degrees at
       9.8 MHz against -68 degrees at 40 MHz on the illustrative set)
     - serious
     - Fixed: the circuit model of ``kensize/loop.py`` by nodal analysis, with
       corrected closed forms, held to the ideal-source deck
       ``benches/loop_model.spice``. The printed model is kept and its gap
       reported.
     - ``test_loop_circuit.py::test_circuit_model_against_the_deck``,
       ``test_loop_gain_against_a_numeric_solve``,
       ``test_dc_gain_is_the_printed_lg0``,
       ``test_printed_model_against_the_deck`` (listed miss, five sets);
       ``make loop`` run of commit 3eaa11e (``reports/loop.md``)
   * - M2
     - The SCDM's node S device sits at its depletion minimum at full load
       and the stack varies 84% at tt
     - serious
     - Fixed: gates outward on node S and VOUT, wells and diffusions joined
       on X, held at VSS by a cut-off nfet. The node S device is 3.2 times
       the VOUT device, so its knee near Vgb = 0.3 V at 125 C moves the
       series value less. Extracted, the stack varies 4.4 to 14.1% over node
       S of 0.3 to 1.6 V (CI run of commit 5d25cbf).
     - own row ``scdm_variation`` (``benches/scdm_ac.spice``) at every
       corner on the extracted cell;
       ``test_cv.py::test_chosen_stack_meets_the_limit_and_the_joined_one_does_not``,
       ``test_scdm_against_two_pfets_in_series``,
       ``test_scdm_in_accumulation_against_hand_value``; ``make cv``
       (``reports/cv.md``, section 5)
   * - M3
     - The SCDM's high-pass corner lies above the dominant pole
     - serious
     - Partly fixed: two nfets of 0.42 by 4 um (hold and reset) replace the
       2 Mohm of res_xhigh_po, and the corner falls from about 10 kHz to
       0.03 Hz at tt. At 125 C the zero-bias conductance of the n-well
       diode on X sets it at 292 to 308 Hz (CI run of commit 5d25cbf),
       above the 100 Hz of the row. Conductance and capacitance both scale
       with the MOSCAP area, so no size of this arrangement meets it. Magic extracts no well diode, so
       the benches add the kit's junction with the drawn well.
     - own row ``scdm_corner``, swept from 1 uHz, listed
       (``ldo:spec:scdm_corner``);
       ``test_scdm_corner.py::test_hand_corner_matches_the_bench`` (tt and
       ff_hot), ``test_hand_corner_misses_without_the_well_diode``
   * - M4
     - The pass device has no dropout margin at ss_cold
     - serious
     - Fixed for the cell under P2: 4320 um carries 11.1 mA at the node S
       floor of 0.15 V at ss_cold on the rc-extracted array (CI run of
       commit 5d25cbf). The dropout row waits for the regulator (step 3).
     - own row ``pass_current`` (``benches/pass_dc.spice``) at every corner
       on the rc-extracted cell; planted fault ``pass_w_cut`` caught by it;
       later ``ldo:spec:dropout``
   * - M5
     - The CC1 fit spans both walls, the no-load bias lies outside it, and one
       threshold serves two device lengths
     - minor
     - Fixed: each device its own threshold, Vgb from ngspice operating points
       (``kensize/bias.py``), the fit over the span from 10 mA to no load at
       each corner. With the wider pass array of P2 the span no longer
       reaches the knee towards accumulation, and the fit meets 5% at every
       corner.
     - ``test_moscap.py::test_span_fit_on_one_wall_recovers_the_parabola``,
       ``test_moscap.py::test_own_thresholds_against_hand_calculation``,
       ``test_bias.py``,
       ``test_cv.py::test_report_spans_run_from_full_load_to_no_load``,
       ``test_cv.py::test_span_parabola_holds_at_tt``,
       ``test_span_parabola_misses_at_the_knee``; ``make cv`` run of commit
       78f8a89 (``reports/cv.md``)
   * - M6
     - Three crossings of unity inside one grid step are reported as one, and
       a phase below -360 degrees is wrapped
     - serious
     - Fixed: every local peak and dip of the loop gain is refined before the
       crossings, and the phase is unwrapped.
     - ``test_loop_circuit.py::test_hump_that_barely_clears_unity_gives_three_crossings``,
       ``test_loop_circuit.py::test_phase_below_minus_360_is_not_wrapped``,
       ``test_loop_circuit.py::test_least_pm_in_every_order``,
       ``test_loop.py::test_narrow_hump_on_the_default_grid``
   * - M7
     - A C-V fit that cannot run exits with status 0, a hung ngspice run never
       ends, and a failed ``git`` call becomes a report word
     - serious
     - Fixed: only the listed residual miss stands, every other refusal exits
       non-zero, ngspice runs under a CPU-time bound, and a failed ``git``
       call is an error. A binary loop file gives a clear error.
     - ``test_cv.py::test_cell_with_no_depletion_region_exits_non_zero``,
       ``test_unlisted_residual_miss_fails_and_leaves_the_report``,
       ``test_refusal_of_another_kind_fails_even_when_listed``,
       ``test_command_exit_status_follows_the_pending_list``;
       ``test_spice.py::test_endless_deck_fails_at_its_cpu_bound``,
       ``test_run_that_ignores_sigxcpu_is_killed_at_the_bound``,
       ``test_folder_that_is_not_a_repository_fails``;
       ``test_loop.py::test_command_binary_file``
   * - P1
     - The SCDM's inner node keeps its power-up charge for seconds to minutes
     - serious
     - Fixed: a reset nfet of 0.42 by 4 um from X to VSS with its own port
       RST, held on after power-up by ``ea`` until the loop regulates and
       the supply has stopped rising (a timer until commit 49742dc). Without it X sits
       at 1.41 to 1.79 V after the ramp and the stack gives a quarter to a
       third of its value (CI run of commit 5d25cbf).
     - own row ``scdm_reset`` (``benches/scdm_reset.spice``) at every
       corner on the extracted cell, with the reset driven and held off; in
       the regulator the detector in ``ea`` never raised RST at power-up, and
       X ended 513 to 1108 mV off, so ``ea`` holds RST high after the
       ramp; row ``scdm_x_startup`` (``benches/startup.spice``) is met at
       every corner with no load and 10 mA, at ramps of 10 us to 1 ms and
       with none and with 150 pF, and with X held at
       1.62 V the margin at 10 uA falls to 35.1 degrees (``doc/design.md``,
       section 9)
   * - P2
     - 3.7 mm of pass device still fails dropout at ss_cold with the bus drop
     - serious
     - Fixed: node S is taken to fall to 0.15 V at ss_cold, an assumption
       until the second stage is designed. With the kit's continuous models
       and the buses, 3.9 mm is the least width that carries 10 mA there,
       and 864 fingers of 5 by 0.35 um (4320 um) carry 11.1 mA, extracted
       with resistance (0.30 ohm on S, 0.25 ohm on D,
       ``reports/pass_array.md``). The review's figures are confirmed
       without buses (3.7 mm, 200.5 mV) and come out lower
       with them (202.6 mV at 3.7 mm, 190.2 mV at 4.3 mm), because only the
       source-side drop costs its full value.
     - own row ``pass_current`` at every corner on the rc-extracted cell;
       ``reports/pass_array.md``; row ``dropout`` on the schematic (173.7 mV
       at ss_cold, node S at 0.130 V); planted faults ``pass_w_cut``
       (caught by ``dropout``, 213.2 mV at ss_cold) and
       ``pass_w_cut_current``
   * - P3
     - With the gates joined on the inner node, no bias meets 15% at ff_hot
     - serious
     - Fixed: the wells-joined arrangement is signed off and the gates-joined
       one (``scdm_joined``) is drawn with the same devices and measured in
       the same benches. With X at VSS it varies 43 to 51% (CI run of
       commit 5d25cbf).
     - stretch rows ``scdm_joined_*`` at every corner on the extracted
       cell; own rows ``scdm_well_forward``, ``scdm_depletion`` and
       ``scdm_leak_drift`` (``benches/scdm_step.spice``); ``make cv``
       (``reports/cv.md``, section 5)
   * - P4
     - A tolerance of 5 degrees and 20% cannot tell the printed model from
       the exact one
     - serious
     - Fixed: 1% and 0.2 degrees between the circuit model and the deck, 5
       degrees and 20% only against the transistor-level probe.
     - ``test_loop_circuit.py::test_corrected_p1_holds_the_tolerance``,
       ``test_tolerance_rejects_the_printed_p1``,
       ``test_tolerance_rejects_the_first_order_p1_at_10_ua``;
       ``reports/loop.md``, section 5
   * - Q1
     - No path into node S acts within the 17.5 ns that C_L covers, so the
       undershoot rows miss at every corner (320.6 mV at ss_hot, 1.6 V)
     - serious
     - Out of reach of this topology after three attempts and the
       analysis (``doc/design.md``, section 14; ``doc/attempts/fast_path.md``).
       A standing current that moves node S within 10 ns breaks the 60 uA
       row and the no-load stability. The best figure that keeps every
       other row is 236.0 mV (pass device at 0.18 um), and the pass length
       is left to the sizer. The rows stand in ``signoff/pending`` with
       their best figures. The attempt's standing current and mirror gain
       are held to the hand figures by ``tests/test_fast_path.py``.
     - ``ldo:spec:load_undershoot/schematic``,
       ``ldo:spec:restart_undershoot/schematic``,
       ``ldo:spec:load_undershoot_cload/schematic``
   * - Q2
     - The SCDM's high-pass corner is set by the n-well junction of X at
       125 C (292 to 308 Hz), not by the cut-off device
     - serious
     - None possible in this arrangement: conductance and capacitance both
       scale with the MOSCAP area. The row stands unmet with its best
       figure. The regulator benches and the decks of ``kensize oppoint``
       add the junction on X of each unit (``doc/design.md``, section 9.3).
     - ``ldo:spec:scdm_corner`` on the extracted cell;
       ``tests/test_scdm_wells.py``
   * - Q3
     - The reset of X is released by a timer counted from the bias core, so
       a slow supply ramp releases it early (93.7 mV at ff_hot, 100 us,
       150 pF)
     - serious
     - Fixed: the reset is released once the loop is in regulation and
       the supply has stopped rising (``doc/design.md``, section 9.1).
       The start-up rows run at ramps of 10 us, 100 us and 1 ms with none
       and with 150 pF, and X stays within 1.3 mV.
     - ``ldo:spec:scdm_x_startup``; the start-up tests of
       ``tests/test_regulator_benches.py``
   * - Q4
     - The bus-drop figures of P2 add the drain-side drop that a held gate
       does not pay
     - minor
     - Fixed: the plan and this review give the project's sweep, 202.6
       and 190.2 mV, and the pending row left the list.
     - ``reports/pass_array.md``, section 2
   * - Q5
     - With 150 pF at VOUT the no-load phase margin keeps 1.2 degrees of
       headroom before extraction
     - serious
     - Open until the layout: that point runs first on the extracted
       netlist. Each fast-path attempt reports it: 47.8 deg (shorter pass
       device), 48.6 deg (faster sense), and below 0 at 7 of 10 points
       for the flipped-voltage follower.
     - ``ldo:spec:phase_margin_cload`` (46.2 deg at ff_cold, 1.95 V, with
       the n-well junctions)
   * - Q6
     - The circuit model agrees with the probe on the hand design only: one
       SCDM unit at tt and 10 mA gives 56.7 degrees on the probe and 67.7
       in the model, and the model's loop gain lies 4.7 dB (10 mA) and
       7.9 dB (1 mA) above the probe's
     - serious
     - Fixed: the pass device's C_gd is a bridge beside RC2, and the model
       holds the amplifier's own departures from the paper (no mirror, M9
       from A into S, the mirror delay and drain charge of the O1 path, the
       adaptive tail with its measured pull on node S, the measured split
       of the pair, the divider tap). The loop-gain gap had two causes: the
       adaptive tail's common-mode loop, and the gds of the drivers' MOS
       coupling capacitors counted in R_L. The study runs on six detuned
       designs at tt and ss_hot and compares the loop gain too.
     - ``make agreement`` run of commit 0d9c918 (``reports/agreement.md``,
       42 points within 1.8 degrees, 2.4% and 0.24 dB);
       ``test_agree.py::test_pass_gate_drain_lumped_into_cc2_misses_on_rc2_x4``,
       ``test_loop_gain_just_inside_and_past_the_tolerance``,
       ``test_detuned_design_off_regulation_fails_without_a_report``;
       ``test_oppoint.py::test_tail_transfer_against_the_whole_regulator``,
       ``test_pair_split_against_the_whole_regulator``;
       ``test_loop_circuit.py::test_circuit_model_against_the_deck``
       (regulator sets)
   * - Q7
     - While RST holds the reset, X is tied to VSS and the phase margin at
       10 and 100 uA falls below 45 degrees
     - serious
     - Open: no bench holds the reset in the loop
     - ``kensize:reset:phase_margin``, ``kensize:reset:phase_margin_cload``

2. Hand checks of the second reading
====================================

Nothing was simulated for C1 to C3 when they were found, because the
regulator was not designed, and the figures on the schematic now stand in the
table above. Their figures were worked from the plan's own numbers, C2 with a short two-pole
calculation in Python that was worked again by hand for this table, and each
case holds for the plan as written.

- C1. With the pass device off and only the divider (5 uA) on 100 pF, an output
  100 mV high takes 2 us to fall. Node S, driven to VDD, must fall about 0.5 V
  on 15 pF at 35 uA before the pass device conducts, which takes 214 ns. A
  100 ns edge to 10 mA draws the 130 pC held on C_L (1.3 V on 100 pF) within
  51 ns, so the output can collapse before the loop acts.
- C2. In a two-pole loop with exactly 45 degrees and its output pole at the
  unity-gain frequency, the DC gain times the dominant pole is the square root
  of 2 times that output pole. Dividing the output pole by 2 (100 pF more) or
  by 5 (400 pF more) and solving for unity again leaves 33.0 and 21.3 degrees,
  with the crossover free to move.
- C3. A no-load cycle between 1.175 and 1.225 V lies inside the 1.164 to
  1.236 V band of the start-up rows, so both rows pass while the loop
  oscillates.
