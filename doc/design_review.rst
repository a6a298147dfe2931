Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second review added cases 1 to 5. The first circuit's waveforms gave cases W1 to
W7, a review of the revised plan cases D1 to D6, and a review of the plan's
third fast path cases T1 to T5. Case T6 lies outside the sign-off corners. Each
case that held, but T6, is covered by a row of ``signoff/euryldo.toml`` or by a
run of ``make review`` (edited copies of the netlists, ``review/run.sh``).
Figures come from the schematic netlists, from ``signoff run
signoff/euryldo.toml`` or ``make review`` on 2026-12-24, unless the line says
otherwise. Those tables keep the figures of the circuit they covered. The last
table's figures come from ``signoff run signoff/euryldo.toml`` of 2026-12-25
with the amplifier, the buffer and the FDA extracted.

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
     - ``function_tt`` 8.3 mV; ``startup`` 9.6 to 14.4 us at every corner.
   * - R1
     - The FDA's idle current reaches OUT and shifts VOUT by 90 to 230 mV at 0 mA.
     - serious
     - Both FDA halves subtract their rest current and a threshold before their output mirrors, from separate units, so the outputs are off at rest.
     - Row ``fda_rest``: 0.0001 uA at tt, 0.031 uA at ff_hot. ``vout_mismatch_1v95_0ma`` 1.381 to 1.429 V, met.
   * - R2
     - The FB pole (245 kohm and the pair's gates) costs 40 to 80 deg at 20 mA.
     - serious
     - C_ff (0.15 pF MIM) across the upper four units; loop gain by double injection at FB.
     - ``make review``: FB-break margin at tt, 20 mA is 75.1 deg with C_ff and 57.3 deg without.
   * - R3
     - A strong-inversion pair gives 34 to 36 dB of PSRR at 10 kHz.
     - serious
     - Pair W/L = 100 in weak inversion (lvt, own well, for headroom), adaptive tail.
     - ``psrr_10k``: 43.3 dB tt, 41.7 dB ss_hot, 44.1 dB ff_hot; 33.7 dB at ss_cold, pending. The ``model`` bench fits Gm against tail current at every corner, and ``model_gm`` holds its value at 20 mA (252.5 to 297.6 uS, core extracted).
   * - R4
     - A fixed 6 uA follower rings in its shunt loop and costs margin at 20 mA.
     - serious
     - Flipped follower with a level-shifted shunt and a 55 kohm damping resistor; no sense share of the load (see W3 and D2).
     - ``buffer_stability``: 0.07 % worst. ``phase_margin`` at 20 mA: 59.7 deg worst (ss_cold).
   * - R5
     - The droop is 3 to 5 V/us and the plan's FDA acts late (about 190 mV).
     - serious
     - C_f of 2 pF onto the gate of a biased PMOS sense, 24 times into the gate and into OUT, a 3 pF Miller capacitor across the array.
     - ``undershoot``: 172 to 205 mV, pending. With C_f opened it is 371 mV against 185 mV at tt (``make review``).
   * - R6
     - The array leaks 10 to 60 uA at ff_hot with no load and lifts VOUT.
     - serious
     - L = 0.18 um, chosen from the leakage run.
     - ``make review`` (array_leak): 0.09 uA at ff_hot, 1.95 V, gate at VIN. ``function`` 17.0 mV at ff_hot.
   * - R7
     - A 20 to 0 mA release overshoots by 0.25 to 0.35 V and no bench sees it.
     - serious
     - ``load_step`` releases the load; the FDA's rising half pushes the gate and OUT up (see W4).
     - Row ``release_overshoot``: 169 to 221 mV, pending.
   * - R8
     - C_f into a PMOS diode senses VIN minus VOUT and costs 9 dB of PSRR.
     - serious
     - The droop sense now couples C_f onto a PMOS gate referred to VIN, which the plan avoided, but its output is off at rest, so small supply ripple does not reach the gate.
     - ``make review``: ``psrr_10k`` at tt is 43.3 dB with C_f and with C_f opened.
   * - R9
     - The pull-up's ro adds a supply path near 45 dB.
     - minor
     - L = 2 um pull-up; PSRR budgeted as the sum of the paths.
     - ``psrr_10k`` as in R3.
   * - R10
     - An ideal 20 mA sink pulls the dead output 1 V below ground at start-up.
     - minor
     - Resistive load of 1.4 V / iload in ``startup``.
     - ``startup`` at 20 mA: 9.6 to 10.0 us.
   * - R11
     - The mismatch runs were budgeted at 60 to 180 CPU-minutes.
     - minor
     - 1 us ramp, 20 us window, 30 samples.
     - Whole ``signoff run``: 82 s on 8 cores.
   * - R12
     - The accuracy budget left out the divider ratio and counted 3 sigma.
     - minor
     - Both added.
     - ``vout_mismatch_1v7_20ma`` 1.375 to 1.421 V and ``vout_mismatch_1v95_0ma`` 1.381 to 1.429 V, both met.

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
     - Held: the gate break is the lower one at 20 mA, 59.7 to 64.8 deg against 75.1 to 78.8 deg at FB.
   * - 2
     - The Miller loop through C_c crosses far above the follower's pole.
     - serious
     - See W3 and D2.
     - ``phase_margin`` met, 59.7 deg worst.
   * - 3
     - A PMOS follower with its well at VIN cannot take the gate to 0.70 V at ss_cold.
     - serious
     - lvt follower in its own well; a level shift under the shunt; 6 mm array (see W6).
     - ``vout_mismatch_1v7_20ma`` 1.375 V worst at ss_cold, met.
   * - 4
     - A fast supply ramp can start the reference through stray capacitance and hide a dead start-up branch.
     - serious
     - The start-up branch needs no ramp.
     - Row ``startup_held`` at every corner: 0.7 to 8.9 us.
   * - 5
     - The FDA's 5 uA balanced output leg needs 1 % matching for the accuracy budget.
     - serious
     - Rest current subtracted before the output mirrors, from separate units; no standing current at the outputs.
     - ``fda_rest`` and ``vout_mismatch_1v95_0ma`` as in R1.

The first circuit's waveforms
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - W1
     - 0 to 20 mA at tt droops 398 mV. The FDA's 0.5 uA common gate lets its source follow VOUT.
     - serious
     - C_f of 2 pF onto the gate of a biased PMOS sense; the FDA sinks from the gate and from OUT. Common-gate and regulated common-gate senses were tried and dropped (doc/failures.md).
     - ``undershoot`` 172 to 205 mV, pending (181 to 219 mV with the core extracted); ``fda_step`` with the core extracted: 251 to 273 uA from the gate at 4 V/us, 50 uA after 26 to 29 ns.
   * - W2
     - The follower lagged the amplifier output by 0.18 V at 50 ns.
     - serious
     - The FDA sinks from the gate on the buffer's side; the Miller capacitor moves the gate with VOUT.
     - ``undershoot`` as in W1; ``make review``: without the Miller capacitor the step at tt loses regulation.
   * - W3
     - A 0.2 mA step at 1 mA rings at 6.3 MHz; the gate break gave 3 to 11 deg.
     - serious
     - Level-shifted flipped follower damped by a resistor; a 3 pF Miller capacitor across the array. The plan's 500 and 150 ohm gate node was not reached (6.4 to 9.0 kohm, ``buffer_step``).
     - ``phase_margin`` 59.7 deg worst; row ``small_step``: 0.9 % worst.
   * - W4
     - A 20 to 0 mA release lifts VOUT to 1.79 V for 9 us.
     - serious
     - The FDA's rising half, sensed through its own 0.5 pF onto a biased NMOS, pushes the gate and OUT up.
     - Row ``release_overshoot``: 169 to 221 mV, pending; ``load_step`` release settling 3.1 to 3.7 us.
   * - W5
     - With VREF held at 0 V the output rises to 0.94 V.
     - serious
     - None yet. The cause is found: while the reference is dead during the ramp nothing drives the gate or loads VOUT, and the array conducts with the gate floating; at ff_hot the follower's leakage holds the gate 0.2 V under VIN afterwards.
     - Row ``startup_vref_low``: 0.16 to 1.06 V, pending.
   * - W6
     - At ss_cold the gate floor is 0.62 V and 9 of 30 samples reach 1.340 V.
     - serious
     - A level shift lets the shunt's gate sit above the follower's drain; amplifier pull-down W/L = 32; 6 mm array.
     - ``vout_mismatch_1v7_20ma`` 1.375 V worst, met; ``psrr_10k`` 33.7 dB at ss_cold, pending.
   * - W7
     - The leaf schematics were columns of labelled devices typed out by one script.
     - minor
     - Each leaf is drawn and wired in xschem and edited as the source; the script is gone.
     - Reading the schematics; ``make`` netlists them and rejects an unconnected pin.

The revised plan
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - D1
     - A standing current at the FDA's output closes a loop near 100 MHz through C_f and the gate.
     - serious
     - Both halves' outputs rest off behind a 1 uA threshold.
     - ``phase_margin`` met at 0, 1 and 20 mA; ``small_step`` 0.9 % worst; ``fda_rest`` met.
   * - D2
     - The gate pole must be at least 0.7 f_u0, which a diode-loaded follower reaches only with 70 to 200 uA.
     - serious
     - Flipped follower whose shunt gate is driven from the follower's drain, through a level shift; the Miller capacitor across the array. The sense share into the buffer was dropped (doc/failures.md). Without the Miller capacitor the gate break at tt and 20 mA gives 55.0 deg, but the load step loses regulation (``make review``).
     - Gate-break margin 59.7 to 73.4 deg; gate-node resistance 6.4 to 9.0 kohm (``buffer_step``).
   * - D3
     - Standing current at every FDA node puts the quiescent current at 53 uA.
     - serious
     - Standing current only in the two sense devices and their replicas; outputs off.
     - ``quiescent`` 35.1 uA at tt. The FDA's standing currents add up to about 7 uA by design, over the plan's 6 uA.
   * - D4
     - Current pushed into the gate on a release is absorbed by the shunt, so the release rests on OUT.
     - serious
     - The rising half drives both OUT and the gate.
     - ``release_overshoot`` as in W4.
   * - D5
     - Every PMOS well at VIN loses 0.1 to 0.2 V of gate floor at ss_cold.
     - serious
     - lvt pair, follower and level shift in wells tied to their sources.
     - ``vout_mismatch_1v7_20ma`` and ``psrr_10k`` at ss_cold as in W6.
   * - D6
     - A 1 ns model step rings or diverges.
     - minor
     - 0.1 ns step with an exponential update.
     - ``model_agreement``: 4.1 to 10.6% at every corner, core extracted.

The third fast path
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - T1
     - The slow droop sense passes the droop itself, not its rate, so the sinks stay at full pull at the droop's minimum. The array reached 5.5 mA against a 1.4 mA load and set off the rising half.
     - serious
     - The slow sense only starts an event. A fast slope sense (Cf of 1 pF onto about 7 kohm) drives a kill of about 18 uA on N1, which ends the event once VOUT falls slower than about 1.4 V/us. The sinks reach the gate through an lvt clamp at the Vsg of an array finger replica at 1.5 uA. Each half holds the other off after it fires, for about 170 ns after a falling event and 50 ns after a rising one.
     - ``burst`` 2.1, -37.0, -25.2 and 127.2 mV at tt, ss_cold, ss_hot and ff_hot (missed at ff_hot, where the clamp lets the array reach 3.4 mA). ``burst_mismatch`` over 30 samples: -40.4 to 23.3 mV at tt, -47.7 to -33.4 mV at ss_cold. ``undershoot`` 133.3 to 167.7 mV, ``settling`` 0.59 to 0.81 us. The case held, but the fix is not whole: while the load keeps rising the falling half fires again about every 25 ns, and VOUT swings 88 mV once after the first dip at tt (``doc/failures.md``, "The third fast path: FDA").
   * - T2
     - A fast array section whose gate rests at VIN must fall through its whole threshold before it carries 1 mA, saves under 1 ns, and lands far above the load.
     - serious
     - The split is dropped, so the sinks drive the whole gate.
     - ``load_step`` prints ``t_1ma_ns``: 29.1, 32.0, 30.6 and 27.6 ns at the four corners, against the plan's budget of 20 ns at tt and 24 ns at the slowest corner, which is not met.
   * - T3
     - N1 resting 0.1 V below the sinks' threshold leaves the sinks at 1 to 2 uA, which lifts VOUT at no load past the mismatch window at ff_hot and reopens the small-signal loop of D1.
     - serious
     - N1 rests near VSS behind its cascodes instead of at a replica's level, which the README lists as a departure. The cascodes keep N1 small, so it still reaches the sinks' threshold a few ns into an event.
     - ``fda_rest`` 0.031 uA at ff_hot (the sinks' rest current). ``fda_step`` prints N1 at rest against the onset of one sink unit: 0.033 / 0.625 V at tt, 0.022 / 0.723 V at ss_cold, 0.037 / 0.613 V at ss_hot, 0.044 / 0.540 V at ff_hot. ``vout_mismatch_1v95_0ma`` 1.378 to 1.419 V over every corner, ``phase_margin`` 61.9 deg worst.
   * - T4
     - Growing the array for the PSRR at ss_cold gains little, costs PSRR at tt and slows the release.
     - serious
     - The supply paths were separated by block at every corner, and the gate now follows VIN through a 3 pF capacitor from VIN into the amplifier's pull-up mirror, with cascodes on its output mirrors. The array is unchanged.
     - ``psrr_10k`` 46.7, 42.4, 44.7 and 47.0 dB at tt, ss_cold, ss_hot and ff_hot. The path runs are in ``doc/failures.md`` ("What the supply paths are", ``make review``).
   * - T5
     - A 0 to 0.2 or 0.5 mA step ends in a lasting relaxation cycle of the falling half.
     - serious
     - The falling half holds itself off for about 0.4 us once quiet for 100 ns.
     - ``light_step`` at most 0.9 mV.
   * - T6
     - With sf transistors at -40 C the buffer cannot lift the gate near VIN, so VOUT rises towards VIN at light load.
     - minor
     - None; no specification row binds at sf.
     - Not covered; the README and datasheet say so.
