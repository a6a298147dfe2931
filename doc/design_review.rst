Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second review of the plan added cases 1 to 5 below. Each case that held is
covered by a row of ``signoff/euryldo.toml`` or by a run of ``make review``
(edited copies of the netlists, ``review/run.sh``). Figures come from the
schematic netlists, from ``signoff run signoff/euryldo.toml`` or ``make review``
on 2026-12-24, unless the line says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - R0
     - VREF on the input that raises OUT latches the loop at a rail.
     - serious
     - Ports REF and FB; OUT rises when FB rises.
     - ``function_tt`` 7.2 mV; ``startup`` 9.7 to 13.8 us at every corner.
   * - R1
     - The FDA's idle current reaches OUT and shifts VOUT by 90 to 230 mV at 0 mA.
     - serious
     - The rest current is subtracted before the FDA's diode (class B), so nothing reaches OUT at rest.
     - ``make review`` (fda_rest): FDA output 0.14 nA at tt, 0.47 nA at ff_hot. ``vout_mismatch_1v95_0ma`` 1.383 to 1.426 V, met.
   * - R2
     - The FB pole (245 kohm and the pair's gates) costs 40 to 80 deg at 20 mA.
     - serious
     - C_ff (0.15 pF MIM) across the upper four units; loop gain by double injection at FB.
     - ``make review``: FB-break margin at tt, 20 mA is 98.3 deg with C_ff and 74.8 deg without.
   * - R3
     - A strong-inversion pair gives 34 to 36 dB of PSRR at 10 kHz.
     - serious
     - Pair W/L = 100 in weak inversion (lvt, own well, for headroom), adaptive tail.
     - ``psrr_10k``: 44.8 dB tt, 43.2 dB ss_hot, 46.5 dB ff_hot; ss_cold is in dropout (pending). Gm against tail current waits for the model bench.
   * - R4
     - A fixed 6 uA follower rings in its shunt loop and costs margin at 20 mA.
     - serious
     - Follower bias 3 uA plus SENSEB; the shunt is a diode mirror of ratio 4, so its local loop gain is 4 with a fast inner pole.
     - ``buffer_stability``: 11.4 % worst. ``phase_margin`` at 20 mA: about 30 deg at the gate break, pending.
   * - R5
     - The droop is 3 to 5 V/us and the plan's FDA acts late (about 190 mV).
     - serious
     - FDA idle 0.5 uA, K C_f = 50 pF, 16.4 uA pass idle.
     - ``undershoot``: 366 to 429 mV, pending. With C_f opened it is 420 mV against 398 mV at tt (``make review``).
   * - R6
     - The array leaks 10 to 60 uA at ff_hot with no load and lifts VOUT.
     - serious
     - L = 0.18 um, chosen from the leakage run.
     - ``make review`` (array_leak): 0.15 uA at ff_hot, 1.95 V, gate at VIN. ``function`` 15.3 mV at ff_hot.
   * - R7
     - A 20 to 0 mA release overshoots by 0.25 to 0.35 V and no bench sees it.
     - serious
     - ``load_step`` releases the load and prints ``overshoot_mv`` and ``release_settle_us``; 15 uA bleed. The class-B FDA does not source current on a rise.
     - ``load_step``: 392 mV overshoot and 9.0 us to settle at tt (printed, no row).
   * - R8
     - C_f into a PMOS diode senses VIN minus VOUT and costs 9 dB of PSRR.
     - serious
     - C_f into a common-gate NMOS referred to VSS.
     - ``make review``: ``psrr_10k`` at tt is 44.8 dB with C_f and with C_f opened.
   * - R9
     - The pull-up's ro adds a supply path near 45 dB.
     - minor
     - L = 2 um pull-up; PSRR budgeted as the sum of the paths.
     - ``psrr_10k`` as in R3.
   * - R10
     - An ideal 20 mA sink pulls the dead output 1 V below ground at start-up.
     - minor
     - Resistive load of 1.4 V / iload in ``startup``.
     - ``startup`` at 20 mA: 9.7 to 13.8 us.
   * - R11
     - The mismatch runs were budgeted at 60 to 180 CPU-minutes.
     - minor
     - 1 us ramp, 20 us window, 30 samples.
     - Whole ``signoff run``: 26 s on 8 cores, 3 CPU-minutes.
   * - R12
     - The accuracy budget left out the divider ratio and counted 3 sigma.
     - minor
     - Both added.
     - ``vout_mismatch_1v95_0ma`` met; ``vout_mismatch_1v7_20ma`` pending (ss_cold headroom).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 1
     - Breaking the loop at FB hides the C_c and FDA loops, which close through the pass gate.
     - serious
     - ``stability`` injects at FB and at the pass gate and reports the lower margin.
     - Held: at 1 mA the FB break gives 88.6 to 90.3 deg and the gate break 3.3 to 11.1 deg. The circuit is still open (``phase_margin`` pending).
   * - 2
     - The Miller loop through C_c crosses far above the follower's pole.
     - serious
     - None yet.
     - Held: the gate-break crossover is 5.4 to 6.7 MHz at 1 mA and 29 to 37 MHz at 20 mA. Listed with ``phase_margin``.
   * - 3
     - A PMOS follower with its well at VIN cannot take the gate to 0.70 V at ss_cold.
     - serious
     - lvt follower in its own well and an lvt NMOS shunt; array 10 mm at L = 0.18 um.
     - Held: with the plan's 2 mm the array gives 1.6 mA at a 0.70 V gate at ss_cold (sizing run, not kept). Now ``function`` is 35.6 mV at ss_cold; the gate floor is 0.62 V, and ``vout_mismatch_1v7_20ma`` at ss_cold stays pending.
   * - 4
     - A fast supply ramp can start the reference through stray capacitance and hide a dead start-up branch.
     - serious
     - The start-up branch needs no ramp: a weak always-on pull-up turns it on whenever NBIAS is dead.
     - New row ``startup_held`` (VIN static, reference released from zero current) at every corner: 5.4 to 9.0 us.
   * - 5
     - The FDA's 5 uA balanced output leg needs 1 % matching for the accuracy budget.
     - serious
     - Rest current subtracted before the diode; no standing current at OUT.
     - Held: a balanced 5 uA leg gave 0.2 uA of systematic error at tt, 32 mV at VOUT (sizing run, not kept). Now as R1.
