Design review
=============

Each finding of the plan's design review, and each case of the second review, with the state of its fix and the test or run that covers it. A row whose part is not built yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 30 26 26

   * - #
     - Kind
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - ordinary
     - serious
     - K2 fitted from zero-bias curves drifts, and the held-out Id-Vg curve at Vbs = -0.45 V misses by about 30 % at 125 C and -40 C.
     - The Id-Vg curve at Vds = 0.05 V, Vbs = -0.9 V (PMOS +0.9 V) is a fit curve; -0.45 V stays held out. The configuration reader refuses K2 without a body-biased fit curve.
     - Spec rows ``*_rrms`` at all three corners (worst held-out 0.39 %, pfet_01v8_hvt at tt_n40C_1v80, at 0ee4bfb). Unit tests ``config::tests::k2_needs_a_body_biased_fit_curve`` and ``cards::flow::tests::the_fit_never_sees_a_held_out_curve_or_size``.
   * - 2
     - ordinary, limits
     - moderate
     - Recovery is negative at most kit points, so a must-fail trial at zero lead still captures and the bracket rejects a correct bench.
     - Signed offsets and brackets at -3 ns and +1.5 ns, as the architecture states. Recovery is negative at 7 of 9 points of dfrtp_1 at tt_025C_1v80 (-201.69 ps at 0.01 ns), and its Liberty value is -t.
     - Every search of ``make lib`` checks its bracket, now 305 recovery and removal points a flop, corner and card set at the index points and 817 between them, and all held. Unit tests ``cells::constraint::tests::a_bracket_that_does_not_hold_is_an_error`` and ``cells::constraint::tests::recovery_and_removal_offsets_keep_their_sign``. ``[[fault]]`` reset_polarity: ``make search CORNER=tt_025C_1v80 KIND=recovery RELATED=0.01`` gives -0.2017 ns on a clean copy and stops with ``bracket does not hold`` on the faulty one.
   * - 3
     - ordinary
     - moderate
     - At related slews of 0.5 and 1.5 ns the kit's pulse widths are the full ramp time, far from a push-out width.
     - Pulse width is the larger of the push-out width and the full swing time of the driver edge.
     - Unit test ``cells::constraint::tests::pulse_width_is_the_larger_of_push_out_width_and_full_swing``. Every pulse width at 0.5 and 1.5 ns is the full swing time, and signoff's reference check puts the constraints of both flops 6.32 % from the kit's at the median at tt_025C_1v80 (goal 25 %), on the fragments of this issue's ``make lib``.
   * - 4
     - limits
     - serious
     - A kelvin fault planted in the card benches moves clock-to-Q by 1 to 3 % only, inside the arc bound.
     - The fault sits in the decks that sweep the kit's targets; a deck on cards refuses a temperature other than their TNOM.
     - ``[[fault]]`` kelvin_targets, caught by ``spec:nfet_01v8_rrms`` (5130 % at tt_n40C_1v80). It rebuilds tt_n40C_1v80, because at 25 C the error puts the kit at 298 C, where the kit's own VSAT is negative at some of the bin-edge sizes, and the targets sweep stops on ngspice's fatal error before any card is written. Unit test ``cards::card::tests::a_bench_at_another_temperature_is_refused``.
   * - 5
     - limits
     - serious
     - Spec rows for three flavours only would let a pfet_01v8_lvt card at 12 % pass.
     - Locked rows for all six flavours, rRMS and slope.
     - The locked limits file; the playback bench prints every flavour at every corner.
   * - 6
     - limits
     - serious
     - A card that misses, dropped from the card file, leaves the flop's devices without a bin.
     - Cards are always written whole, apart from a narrowing that keeps every named size; a miss fails its spec row and CI.
     - Unit tests ``cards::card::tests::every_bin_of_the_fitted_sizes_and_no_other`` and ``cards::plan::tests::a_narrowing_that_leaves_a_cell_size_outside_is_refused``; the spec rows fail CI when missed.
   * - 7
     - limits
     - moderate
     - A subset exchange that makes the NMOS threshold negative only crashes the Liberty benches.
     - The exchange is between nfet_01v8 and pfet_01v8_hvt. The writer applies each fit as shifts and factors on the restated bin, so each card takes the other flavour's shifts and factors.
     - ``[[fault]]`` subset_exchange, caught by ``spec:nfet_01v8_rrms`` after ``make cards CORNER=tt_125C_1v80``: the exchanged nfet_01v8 card misses by 25.5 % (nshort_model.40) at tt_125C_1v80. Before the restatement carried the temperature coefficients, the exchanged binning terms made VSAT negative and the card writer refused the card; before the binning terms, the same spec row caught it at 98.9 %.
   * - 8
     - budgets
     - serious
     - A 20 ps step puts Q slew 2 to 8 ps high at light load.
     - Largest step a tenth of the fastest edge in the run: the input's full swing, or an output's 20 to 80 % transition where that is shorter, and at most 10 ps. The input rule alone left the Q transition 12 ps high at 0.2823 ns and 1.327 fF, and the step-halving test moved the delay at the 1.5 ns, 0.1749 pF corner by 7.1 ps without the cap and by 0.82 ps with a cap of 20 ps (``characterisation.md``).
     - ``tests/liberty.rs`` halves the step at the four table corners at tt_025C_1v80: largest move 0.156 ps against 0.2 ps. signoff's arcs check passes every delay and slew item at the three corners.
   * - 9
     - budgets
     - serious
     - Cell devices 4.5 % slow pass the card rows yet move removal by 6 to 15 ps.
     - Budget split; cell devices held to 1 % on-current error (``cell_devices_ion_pct``).
     - Stretch row met: 0.094 % worst at 0ee4bfb (0.929 % before the restatement). ``tests/constraints.rs`` records removal's sensitivity, 3.6 to 7.5 ps per 1 % of the cell devices' current, and per flavour at tt_125C_1v80 (``characterisation.md``). The cells' sizes are now held to the 0.3 % switching target of row 17, and ``ifcard compare`` puts recovery and removal within 0.69 ps of the full models at every corner.
   * - 10
     - budgets
     - serious
     - ``bg_halt`` from inside SendData blocks for about 1 s and prints an error.
     - SendData only sets a flag; the worker thread sends ``bg_halt``.
     - ``tests/halt.rs``: a halted run returns within 50 ms of the decision (about 10 ms here) and logs no error besides ngspice's own notice of the halt, which is dropped only from a run that was halted.
   * - 11
     - budgets
     - moderate
     - Fault rebuilds that redo the Liberty at three corners leave nothing of the CI budget.
     - Faults are caught by spec rows or own commands, and each rebuilds one corner.
     - Two faults rebuild one corner with ``make cards CORNER=...`` and no Liberty, and the reset-polarity fault runs one recovery search. Signoff's fault check took 575 s on two cores in the clean-clone run of the Liberty slice, and 418 s for the three faults in the clean-clone run of the constraint slice, whose ``.ci/run`` took 33 min 47 s on two cores.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - State
     - Test, run or row
   * - 1
     - No input pin capacitance is measured, so OpenSTA underloads nets that drive many flops.
     - Built for dfrtp_1 and dfrbp_2: rise and fall capacitance of CLK, D and RESET_B from the charge over the swing, with the fitted cards and with the full models, written at every corner and held to 5 % or 0.05 fF by ``ifcard liberty`` and ``ifcard compare``.
     - ``ifcard compare`` on every committed fragment (36 pin capacitances of both flops at three corners, largest difference 0.0066 fF, at tt_n40C_1v80); unit test ``cells::compare::tests::pin_capacitance_holds_5_percent_or_005_ff_in_both_orders``; ``tests/hand.rs`` against a hand calculation from the gates and wire (ratios 0.85 to 0.99 on dfrbp_2 at tt_025C_1v80); signoff's arcs check.
   * - 2
     - Pulse-width searches that fix no CLK or D state can report a width that fails in the other state.
     - Built: each pulse width is searched in both of its states (CLK high and low capturing 1 and 0, RESET_B low with CLK high and low), with both card sets, and the larger is written. ``characterisation.md`` gives the state that sets each written width at each corner: CLK high capturing 1 and CLK low capturing 0 up to their knees, RESET_B low with CLK high, and on dfrbp_2 with CLK low just below its knee.
     - Unit tests ``cells::constraint::tests::a_pulse_width_is_the_largest_over_its_states_in_either_order``, ``a_pulse_that_captures_0_starts_from_q_high_with_d_low``, ``a_clear_pulse_with_the_clock_low_comes_after_the_clock_falls``; ``tests/constraints.rs`` ``pulse_states_agree_with_a_fine_sweep_in_batch_ngspice``.
   * - 3
     - Constraint tables are never checked between their grid points, and interpolation can be 58 % off.
     - Built: ``make lib`` searches every constraint halfway between its index points with both card sets and commits the runs; the table is held there to the full models' value (the gate) and to the fitted cards' value (interpolation's share), and the indices gained points from a probe of the fitted cards (row 20).
     - ``ifcard compare`` on every committed fragment (5094 points between the index points, every one within its bound against the full models, 68 past interpolation's share and listed as ``ifcard:constraints_between_points``); unit tests ``cells::compare::tests::a_point_between_the_index_is_held_to_3_ps_and_interpolation_to_its_share`` and ``a_table_is_interpolated_off_its_index_in_both_axes_and_in_the_last_interval``; ``tests/compare.rs`` (a table 3.1 ps from the full models between its points fails, 2.9 ps passes).
   * - 4
     - The 1 % on-current target allows up to 3.3 ps of removal error against a 3 ps bound.
     - Confirmed, then closed by the restatement. Removal moves 3.6 to 7.5 ps per 1 % of on-current (``tests/constraints.rs``), more than the case assumed. The restated cards hold the cells' device sizes to 0.094 % on-current and 0.250 % at the worst switching point, and recovery and removal agree with the full models within 0.69 ps at every corner.
     - ``ifcard compare`` (81 points at 0ee4bfb); the stretch row ``cell_devices_switching``.

Review of the change to whole bins
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 30 26 26

   * - #
     - Kind
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 12
     - limits
     - serious
     - Narrowing nfet_01v8's 0.55 to 1.0 um bin to wmin = 0.65 um leaves dfrtp_1's 0.64 um device outside every bin.
     - A narrowed bin must keep every cell, fit and held-out size and its interior held-out size, or the bin is written whole and its spec row fails.
     - Unit tests ``cards::plan::tests::a_narrowing_that_leaves_a_cell_size_outside_is_refused`` and ``cards::plan::tests::a_narrowing_that_would_drop_a_named_size_is_impossible_and_a_missing_probe_fails``. The kelvin fault is still caught by ``spec:nfet_01v8_rrms``.
   * - 13
     - ordinary
     - moderate
     - A fit size on the shared edge at W = 0.55 um runs in the lower bin, so the upper bin's W terms are extrapolation down to 0.6 um.
     - Edge fit sizes 5 % of the span inside each edge, 2 nm at least; a fit size that no cell uses on a shared edge is refused, naming the bin that ngspice selects; every fit, held-out and probe size is checked to run in the same bin in card and kit.
     - Unit test ``cards::plan::tests::a_fit_size_on_a_shared_edge_that_no_cell_uses_is_refused``; the bin checks of the flow and of the playback bench, from ``showmod``.
   * - 14
     - budgets
     - serious
     - nfet_01v8 0.64/0.15 um is a cell size that no fit sees, and pfet_01v8_hvt 0.84/0.15 um is both a cell size and the held-out size.
     - Every cell size is a fit size (``cells`` in ``ifcard.toml``); held-out sizes are no cell sizes; pfet_01v8_hvt is held out at 0.74/0.15 um.
     - Unit test ``config::tests::a_held_out_size_cannot_be_fitted_or_a_cell_size_and_garbled_files_fail``; the playback bench fails on a cell size not in ``cells``; ``cell_devices_ion`` 0.094 % at worst at 0ee4bfb, and the cells' sizes meet the 0.3 % switching target of row 17.
   * - 15
     - budgets
     - moderate
     - With binning terms free a bin has up to three times the unknowns, and a 200-evaluation cap would stop fits that only look like misses.
     - Cap of 25 x (unknowns + 1) evaluations; a capped fit is reported and never narrowed on that ground.
     - Unit test ``cards::fit::tests::the_cap_grows_with_the_unknowns``; evaluations against the cap per bin in ``cards.md``.
   * - 16
     - limits
     - moderate
     - nfet_01v8_lvt's PBSWS starts on ngspice's 0.1 V floor, so a fit step below it is clamped and the written value is not the simulated one.
     - PB fits stay at 0.1 V or above; the junction playback rows judge ``capbd`` directly.
     - Unit test ``cards::fit::tests::the_guard_keeps_junction_potentials_at_the_floor_and_split_parameters_positive``; ``tests/cards.rs`` junction terms against their closed forms; spec rows ``*_junction_rrms``.

Planted bugs that a random draw left uncaught
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Check now
     - Test
   * - ``held_bias_fitted``: the held-out Id-Vd curve appended to the fit curves when the configuration is read.
     - The configuration reader refuses a bias curve in both the fit and the held-out list, Id-Vg and Id-Vd.
     - Unit test ``config::tests::fit_and_held_out_bias_lists_may_not_overlap``.
   * - ``junction_forward``: the junction C-V sweep run from 0 to -1.8 V.
     - The sweep fails unless both drains are reverse-biased from 0 to 1.8 V; the playback bench compares ``capbd`` of card and kit at the held-out geometries in spec rows ``*_junction_rrms`` (at most 5 %).
     - Unit test ``cards::sweep::tests::a_forward_biased_or_short_junction_sweep_fails``; spec rows at all three corners.
   * - A temperature coefficient dropped from the writer's list.
     - Every committed card is read against BSIM4v5's own list of temperature parameters.
     - ``tests/cards.rs``: every such parameter that a card states is zero, and every one that the kit's bin sets is stated.
   * - ``search_value_end`` (draw of seed 20261222): each recovery, removal and pulse width taken from the failing end of its bisection, one step optimistic (0.137 ps on recovery and removal, 0.183 ps on pulse widths), with the record moving with it.
     - The trial at the written value must pass, and the trial one step further out must fail, in the search's own session.
     - ``tests/constraints.rs``, ``the_written_value_passes_and_one_step_further_fails_in_the_same_session``, which failed for all three searches with the bug applied to a copy and passes without it; ``tests/compare.rs``, ``every_record_writes_the_passing_end_of_its_search`` (2250 committed rows).
   * - A bisection that moved the wrong end (same draw; caught by unit tests), which wrote every recovery as 3 ns and every removal as -2.99986 ns, with both card sets alike.
     - A result within one step of either end of a recovery or removal bracket, or of a pulse search's wide end, stops the run with an error that names the bench and the point.
     - Unit test ``cells::constraint::tests::a_result_within_one_step_of_its_bracket_end_is_an_error`` (just inside and just past one step from each end, both senses, and the pulse's wide end); with the halving step's ends swapped in a copy, the search stops with that error.

Review of the change to edge accuracy and the CI sample
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 30 26 26

   * - #
     - Kind
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 17
     - ordinary
     - serious
     - A 0.3 % target on the flop's devices, read as a gate, would fail CI at once: the only trial of PHIN and NSD reached 0.47 % at the flop's sizes, pfet_01v8_hvt at -40 C started 387 % off and ran to its cap, and playback judged dfrtp_1's sizes only.
     - The switching figure is a stretch row; the gate it serves is ``ifcard compare``. The restatement takes PHIN and NSD at their closed forms and folds every temperature coefficient into the parameter that it moves, so pfet_01v8_hvt starts 0.34 % off at -40 C. Playback judges every size of dfrtp_1 and dfrbp_2.
     - Stretch row ``cell_devices_switching``, met at 0ee4bfb against the 0.3 % of that time: 0.019, 0.178 and 0.250 % at tt_025C_1v80, tt_n40C_1v80 and tt_125C_1v80. The architecture's target is now 0.2 %, because 0.3 % at 7.5 ps per 1 % with 0.5 ps of numerics does not fit the 2 ps share, and the row prints that 0.2499 % misses it; as a stretch row it gates nothing, and ``ifcard compare`` stays the gate. ``tests/playback.rs`` (the worst point against a second simulation, -0.2496 % against -0.2500 %), ``tests/cards.rs`` (PHIN and NSD against their closed forms, every restated value), ``tests/restatement.rs`` (the restated start within 1 % at -40 C and 125 C).
   * - 18
     - limits
     - serious
     - A CI sample of dfrtp_1 at tt_125C_1v80 writes no fragment while the cell is left out there, so signoff's ``[[rebuilt]]`` has nothing of the cell to compare, and tt_025C_1v80, the corner of the kit-median gate, is never rebuilt.
     - ``ifcard.toml`` names the sample, one corner of each cell: dfrtp_1 at tt_025C_1v80 and dfrbp_2 at tt_125C_1v80. ``ifcard liberty`` writes the full-model record of every cell and corner that it runs, also where the fragment is left out, and ``[[rebuilt]]`` names the sample's record, and its fragment where one is committed.
     - Unit test ``config::tests::the_sample_names_known_cells_and_corners_once_each`` (an unknown cell or corner named in the error, a cell with no corner or two, a garbled entry); ``tests/sample.rs`` (the ``[[rebuilt]]`` entries are the sample's and no others); the CI run at 6e423fa, whose 20 ``rebuilt`` items (18 cards, the fragment and the record) hold the sample's fragment and record equal to the committed ones.
   * - 19
     - budgets
     - serious
     - ``[[rebuilt]]`` allows Liberty figures 1 %, which is 2.7 to 10.2 ps on dfrtp_1's removals (271.0 to 1016.2 ps with the full models over the three corners, in the committed records), so a fresh sample 3.46 ps from its full models passes while ``ifcard compare`` judges only committed data.
     - ``make check`` runs ``ifcard compare`` twice: every committed fragment against the record committed beside it, and the fresh sample in ``build/lib`` against its fresh record.
     - ``tests/compare.rs``: a fresh record 3.1 ps from the fragment fails and one 2.9 ps from it passes, with either sign, while the committed pair agrees; a record missing beside a written fragment, a garbled record and a record of runs on the fitted cards fail, and a record whose fragment is left out is reported. Both compares in the CI run at 6e423fa (81 committed points, 27 fresh).
   * - 20
     - budgets
     - serious
     - The 3 ps split does not close: 0.3 % of current at 7.5 ps per 1 % is 2.25 ps, numerics 0.5 ps, leaving 0.25 ps for interpolation, while the shipped 3 by 3 index is 13.8 ps off between points.
     - The split is in ps: the cards and numerics take 2 ps at the index points and interpolation 1 ps between them, measured against the fitted cards' own runs there. A probe of dfrtp_1's fitted cards on a 13 by 13 grid and its midpoints found the shipped index up to 30.1 ps off, and sized the indices that ``liberty.constraint_points`` now adds (recovery 14 by 10, removal 11 by 15, the clock's pulses 13 points, RESET_B low 9).
     - ``ifcard compare`` between the index points at every corner (5094 points; the worst against the fitted cards is recovery +1.79 ps on dfrbp_2 at tt_125C_1v80, and 68 points pass the 1 ps or 2 % share, listed as ``ifcard:constraints_between_points``, because the indices were probed on dfrtp_1 only). Cost: each flop and corner takes 375 searches with each card set at the index points instead of 27, and 881 between them; ``make lib`` took 22 min 31 s to 23 min 14 s a corner for both flops on 8 workers, and the CI sample of both flops 35 min 21 s of the 52 min 34 s of ``.ci/run`` on two cores at 9be87f2, past the 50 min budget (``ifcard:ci_budget``).
   * - 21
     - limits
     - serious
     - ``max_capacitance`` at the transition crossing of a kit-like table lands past the grid at -40 C, a load that nothing simulates, while the grid's last load lets Q rise in 1.85 ns against the 1.5 ns that inputs accept.
     - ``max_capacitance`` is the smaller of the crossing at the largest input transition, rise or fall whichever comes first, and the grid's last load. One transient at the written value must land on ``max_transition`` within 2 %, or stay below it where the last load is written, and a miss leaves the cell out of the corner.
     - Unit tests of ``cells::characterise::max_capacitance`` (a crossing just inside and just past, rise and fall first in both orders, a limit never reached, a missing table) and of the transient rule. ``make lib`` at 0ee4bfb: 0.1414, 0.1298 and 0.1551 pF at tt_025C_1v80, tt_n40C_1v80 and tt_125C_1v80, the transient within 0.003 % of 1.5 ns at each.

Review of the change to setup and hold, the 77 K option and SG13G2
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 30 26 26

   * - #
     - Kind
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 22
     - budgets
     - serious
     - With setup and hold of both sample cells, dfrbp_2, finer indices and the between points in CI, the growth sums to about 58 min on two cores, past the 50 min cap.
     - Between-point constraint runs are made by ``make lib`` and committed as records that ``ifcard compare`` judges in CI, and CI reruns the sample's constraints at the index points only. Built for recovery, removal and the pulse widths. For setup and hold the plan's index does not hold, and the tables are not written yet. A search costs about 2.6 s of CPU, close to the plan's 3 s, but the shipped 3 by 3 index misses the bound between its points by up to 24.3 ps, so a written table needs about 11 by 11 points (which held the bound at all 1280 points between them for dfrtp_1 at tt_n40C_1v80), and that would add about 48 min to the CI sample on two cores (``characterisation.md``). ``liberty.constraints`` leaves them out and ``ifcard:setup_hold`` stands. The fitted-card searches now run a table row a job, each from the row's values before it, which cut recovery and removal from 17 trials to 9.1 to 9.6.
     - ``examples/constraint_grid`` (the 5 by 5 grid of both flops at three corners with both card sets, the 11 by 11 grid of dfrtp_1 at tt_n40C_1v80 and tt_125C_1v80 with the fitted cards, and the 21 by 21 grid of dfrtp_1 at tt_n40C_1v80 with both card sets that tried the 11 by 11 index), ``make lib`` of this issue (trials a value), and the CI time of this issue's clean-clone run with its split (``ifcard:ci_budget``): 55 min 22 s at 075460c, of which the sample's Liberty 32 min 44 s, with other runs on the machine's other cores.
   * - 25
     - limits
     - moderate
     - Setup and hold held to 3 ps absolute are looser than the general 5 % or 2 ps near zero (ten of dfrtp_1's 36 kit entries lie within 60 ps of it) and have no share behind them.
     - ``ifcard compare`` holds setup and hold to 5 % or 2 ps, whichever is larger, and never more than 3 ps (``compare_setup_pct``, ``compare_setup_ps``, ``compare_setup_max_ps``), and interpolation between the index points to a third of that (``share_setup_*``). The bound is built and tested; it judges no written table yet, because setup and hold are not written (row 22).
     - Unit tests ``cells::compare::tests::setup_and_hold_hold_5_percent_or_2_ps_and_never_more_than_3_ps`` (2.1 ps on a 30 ps value fails and 1.9 ps passes, 3.1 ps on 600 ps fails and 2.9 ps passes, either side and either sign, 2.4 ps on 48 ps, the worst setup and hold misses kept in both orders) and ``config::tests::the_written_constraints_name_known_indices_once_and_the_clock_together`` (a floor above its cap and a share above its bound are refused). ``examples/constraint_grid``: the fitted cards hold the full models within 0.5 ps at all 600 points of the 5 by 5 grid.

Review of the change to the CI sample by rows
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 30 26 26

   * - #
     - Kind
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 27
     - ordinary
     - serious
     - A tt_n40C_1v80 card refitted and landed without ``make lib`` leaves that corner's fragments made on the old cards; no sample pair is there, the full-model records do not depend on the cards, and signoff passes the old delay tables, so removal can be 3.75 ps off with CI green. The fresh view was also held only to ``[[rebuilt]]``'s 1 %.
     - Every fragment, full-model record and between record carries the SHA-256 of each card of its corner, both deck templates, the extracted netlist and four groups of the configuration (corner, indices, bench settings, bounds), and ``ifcard compare`` recomputes them and names each stale file with the inputs that changed. ``ifcard compare --sample`` holds each fresh view within 0.25 ps a time and 0.01 fF a capacitance of the committed view.
     - ``tests/compare.rs``: ``a_changed_card_or_index_names_the_stale_files`` (one VTH0 changed in a copy of tt_025C_1v80's nfet_01v8 card names all six fragments and records of that corner; one added removal index point names both fragments; a fragment without its digest lines fails) and ``sample_views_tie_to_their_fragment_and_to_the_committed_views`` (a fresh view 0.3 ps off fails and 0.2 ps passes, either sign, in the fragment view and in the record view). Unit tests of ``cells::record::digest`` (each input and group changes only its own digest, a reordered configuration none, a garbled, short, repeated or missing digest fails) and ``cells::record::tests::a_fresh_view_holds_one_resolution_step_in_times_and_its_own_bound_in_capacitance``.
   * - 28
     - limits
     - serious
     - dfrbp_2 left out of tt_125C_1v80 by a miss on any row: a miss on a sampled row turns the fresh compare red on every landing, though listed; a miss on an unsampled row makes the view's tie look for a fragment that does not exist.
     - A listed sample pair still rebuilds its rows and its record view. ``ifcard compare --sample`` prints the fresh view's figures beside the listed error without gating on them, and fails only where a pair is neither written nor listed. The committed tie needs a record view always and a fragment view exactly where the fragment is written.
     - ``tests/compare.rs``: ``sample_views_tie_to_their_fragment_and_to_the_committed_views`` (the pair listed with its fresh fragment view left out passes, and unlisted fails; a missing or garbled view fails in both compares).
   * - 30
     - ordinary
     - moderate
     - The kit median gate at tt_025C_1v80 reads the kit's 0.01, 0.5 and 1.5 ns related transitions, and a sample of the first and last rows leaves a third of those entries unrebuilt.
     - ``liberty.sample_related`` is 0.01, 0.5 and 1.5 ns, and every constraint table's row at each, and each pulse width at those three points, is rebuilt with both card sets. The run refuses a sampled transition that an index lacks.
     - Unit tests ``config::tests::the_sample_names_known_cells_and_corners_once_each`` and ``cells::index::tests::a_sample_keeps_the_rows_at_its_related_transitions_and_refuses_one_an_index_lacks``; ``tests/sample.rs`` holds ``[[rebuilt]]`` to the four views.
   * - 31
     - budgets
     - moderate
     - At the upper measured figures (9.6 trials, 0.285 s a trial, ``signoff run`` 11 min) the sample by rows plus ``make sta``, 77 K and SG13G2 reaches about 53 min, past the 50 min cap.
     - The sample rebuilds rows, not tables, and the search places its trials by the passing trials' margins. 77 K and SG13G2 are to be measured before they enter CI.
     - ``make lib`` of this issue: 8.29 trials a value with the fitted cards (recovery 7.0 to 8.2, removal 8.8 to 9.1, against 9.1 to 9.6) and 6.22 with the full models (against 7.64), the largest change of a written value 0.243 ps. A row of recovery run alone in ``tests/constraints.rs`` took 5 to 7 trials a guessed point. The CI time on two cores is in the closing note of the issue on CI within its budget.

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 8 30 26 26

   * - #
     - Kind
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 32
     - ordinary
     - serious
     - dfrbp_2's RESET_B to Q_N arc was a clear arc with rise tables, which OpenSTA drops, so that path went untimed.
     - Written as a preset arc.
     - ``tests/sta.rs``: ``reset_arcs_of_dfrbp_2_time_at_*`` and ``reset_arcs_of_every_dfrbp_2_sample_view_time``.
   * - 33
     - limits
     - moderate
     - dfrbp_2's Q clear fall transition overshot between 0.6507 and 1.5 ns, where the slowest side state changes: +4.64 % of the full models at tt_n40C_1v80.
     - A 1.0754 ns index.
     - ``tests/liberty.rs``: +2.39 % at 0.9905 ns, 49.2 fF.
   * - 34
     - ordinary
     - moderate
     - The kill tests of the pool killed their worker a fixed 1.5 s after it started, so on a machine where the RC job ends sooner the kill found no worker and both tests failed.
     - The pool keeps the last progress report of each worker, and the tests kill at the worker's first report of the transient.
     - ``tests/pool.rs``: ``killed_worker_of_an_eighth_as_long_job_is_restarted_and_job_completes``, an eighth of the points, stands for a machine eight times as fast.
