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
     - Spec rows ``*_rrms`` at all three corners (worst held-out 3.09 %, special_nfet_01v8 at tt_n40C_1v80). Unit tests ``config::tests::k2_needs_a_body_biased_fit_curve`` and ``flow::tests::the_fit_never_sees_a_held_out_curve_or_size``.
   * - 2
     - ordinary, limits
     - moderate
     - Recovery is negative at most kit points, so a must-fail trial at zero lead still captures and the bracket rejects a correct bench.
     - Signed offsets and brackets at -3 ns and +1.5 ns, as the architecture states.
     - Not built yet (constraint bench). The reset-polarity fault stands on ``signoff/pending``.
   * - 3
     - ordinary
     - moderate
     - At related slews of 0.5 and 1.5 ns the kit's pulse widths are the full ramp time, far from a push-out width.
     - Pulse width is the larger of the push-out width and the full swing time of the driver edge.
     - Not built yet (constraint bench).
   * - 4
     - limits
     - serious
     - A kelvin fault planted in the card benches moves clock-to-Q by 1 to 3 % only, inside the arc bound.
     - The fault sits in the decks that sweep the kit's targets; a deck on cards refuses a temperature other than their TNOM.
     - ``[[fault]]`` kelvin_targets, caught by ``spec:nfet_01v8_rrms`` (3275 % at tt_025C_1v80). Unit test ``card::tests::a_bench_at_another_temperature_is_refused``.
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
     - Cards are always written whole; a miss fails its spec row and CI.
     - Unit test ``card::tests::every_bin_of_the_fitted_sizes_and_no_other``; the spec rows fail CI when missed.
   * - 7
     - limits
     - moderate
     - A subset exchange that makes the NMOS threshold negative only crashes the Liberty benches.
     - The exchange is between nfet_01v8 and pfet_01v8_hvt and must be caught by ``spec:nfet_01v8_rrms``. The writer applies each fit as shifts and factors on the kit's bin, so the exchanged cards still simulate.
     - ``[[fault]]`` subset_exchange, caught by ``spec:nfet_01v8_rrms`` (98.9 % at tt_125C_1v80). An exchange of absolute values made ngspice stop on a negative VSAT, which is no catch.
   * - 8
     - budgets
     - serious
     - A 20 ps step puts Q slew 2 to 8 ps high at light load.
     - Largest step a tenth of the fastest input edge, and a step-halving test.
     - Not built yet (cell benches).
   * - 9
     - budgets
     - serious
     - Cell devices 4.5 % slow pass the card rows yet move removal by 6 to 15 ps.
     - Budget split; cell devices held to 1 % on-current error (``cell_devices_ion_pct``).
     - Stretch row met: 0.915 % worst, tt_125C_1v80. The removal sensitivity test is not built yet (constraint bench).
   * - 10
     - budgets
     - serious
     - ``bg_halt`` from inside SendData blocks for about 1 s and prints an error.
     - SendData only sets a flag; the worker thread sends ``bg_halt``.
     - Not built yet (constraint bench). The sweeps of this slice run in the foreground, and SendData only collects their points.
   * - 11
     - budgets
     - moderate
     - Fault rebuilds that redo the Liberty at three corners leave nothing of the CI budget.
     - Faults are caught by spec rows or own commands, and each rebuilds one corner.
     - Both faults rebuild one corner with ``make cards CORNER=...``; signoff's fault check took 54 s on 8 cores.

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
     - Not built yet. The rule is in ``characterisation.md``: capacitance of each input pin, rise and fall, from the charge over the swing with each card set.
     - ``signoff/pending`` row ``ifcard:pin_capacitance``.
   * - 2
     - Pulse-width searches that fix no CLK or D state can report a width that fails in the other state.
     - Not built yet. The rule is in ``characterisation.md``: RESET_B low with CLK low and with CLK high holding 1 in the master, CLK high and low capturing 0 and 1, the largest written.
     - ``signoff/pending`` row ``ifcard:pulse_width_states``.
   * - 3
     - Constraint tables are never checked between their grid points, and interpolation can be 58 % off.
     - Not built yet. The rule is in ``characterisation.md``: ``ifcard compare`` also measures the full-model constraint between grid points in each slew axis, and points are added where it misses.
     - ``signoff/pending`` row ``ifcard:constraints_between_points``.
   * - 4
     - The 1 % on-current target allows up to 3.3 ps of removal error against a 3 ps bound.
     - Still open. The cards meet 1 % (0.915 % at tt_125C_1v80, pfet_01v8_hvt 0.64/0.15 um) but not the 0.6 % the case derives. The sensitivity that decides the target needs the constraint bench, which is not built yet.
     - ``signoff/pending`` row ``ifcard:removal_ion_budget`` with the measured figure.
