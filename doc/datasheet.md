# euryldo datasheet

euryldo is a capacitor-less low-dropout regulator for a microcontroller's 1.4 V core rail in SKY130 (sky130A). It runs from 1.7 to 1.95 V and supplies 0 to 20 mA into a load with 100 pF beside it, with no capacitor of its own on the output. A capacitor C_f senses the output's slope, and a fast detector amplifier (FDA) pulls the pass gate and the error amplifier's output down while VOUT falls and pushes them up while it rises, ahead of the slower main loop. The technique follows "Full on-chip low dropout voltage regulator with an enhanced transient response for low power systems" (Ameziane et al., sections 2.1 to 2.3).

The main loop, its start-up and the supply rejection meet the specification at every corner. The undershoot of the load step misses at ss_cold and ff_hot, and the release overshoot, three rows of the project's own on the fast path and the line step at no load miss too. They are listed below with their figures.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.7 to 1.95 V | also the n-well of every PMOS but the input pair, the follower and the level shift |
| VSS | ground | 0 V | substrate |
| VREF | input | 0.6 V | drives MOS gates only; the benches feed it through 10 kohm |
| VOUT | output | 1.4 V, 0 to 20 mA | 100 pF of load capacitance assumed beside the load |

## Operating range

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Process | ss | tt | ff | | sf at -40 C fails to regulate at light load (VOUT rises towards VIN) |
| Supply VIN | 1.7 | 1.8 | 1.95 | V | |
| Temperature | -40 | 27 | 85 | C | |
| Reference VREF | | 0.6 | | V | |
| Output VOUT | | 1.4 | | V | |
| Load current | 0 | | 20 | mA | |
| Load capacitance | | 100 | | pF | |

## Results

Every figure in the four corner columns comes from the `signoff run signoff/euryldo.toml` of a clean-clone CI run of 2026-12-25 at commit 09b69ad, with the amplifier, the buffer and the FDA extracted from their layouts (Magic, capacitance only) and the bias, the pass array and the divider simulated from their schematics. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_hot (1.95 V, 85 C), with passives high at ss and low at ff. Schematic runs of the same circuit are in `doc/failures.md` ("The third fast path: FDA").

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| undershoot, 0 to 20 mA in 500 ns (mV) | at most 150 | 133.3 | 150.4 | 148.4 | 167.7 | missed at ss_cold and ff_hot |
| settling to 14 mV (us) | at most 2 | 0.62 | 0.59 | 0.69 | 0.81 | met |
| burst, highest VOUT over its idle after the first dip (mV) | at most 40 | 2.1 | -37.0 | -25.2 | 127.2 | missed at ff_hot |
| burst over 30 mismatch samples (mV) | at most 40 | -40.4 to 23.3 | -47.7 to -33.4 | | | met |
| release overshoot, 20 to 0 mA in 500 ns (mV) | at most 150 | 159.9 | 141.4 | 183.0 | 183.8 | missed but at ss_cold |
| release settling to 14 mV (us) | at most 2.5 | 3.44 | 3.25 | 3.83 | 3.46 | missed |
| line step, 1.7 to 1.95 V and back in 500 ns, 0 mA (mV) | at most 150 | 171.2 | 174.3 | 177.7 | 166.5 | missed |
| line step, the same at 20 mA (mV) | at most 150 | 43.0 | 58.6 | 47.2 | 36.6 | met |
| light step, 0 to 0.2, 0.5 and 1 mA in 500 ns, worst \|VOUT - 1.4 V\| over the last 5 us of a 60 us hold (mV) | at most 42 | 0.67 | 0.57 | 0.82 | 0.88 | met |
| phase margin, worst of 0, 1, 20 mA (deg) | at least 45 | 64.8 | 61.9 | 64.6 | 66.6 | met |
| Vout, 30 mismatch samples, 1.7 V, 20 mA (V) | 1.358 to 1.442 | 1.379 to 1.415 | 1.378 to 1.414 | 1.380 to 1.415 | 1.381 to 1.416 | met |
| Vout, 30 mismatch samples, 1.95 V, 0 mA (V) | 1.358 to 1.442 | 1.380 to 1.417 | 1.378 to 1.416 | 1.381 to 1.418 | 1.382 to 1.419 | met |
| PSRR at 10 kHz, 20 mA (dB) | at least 40 | 46.7 | 42.4 | 44.7 | 47.0 | met |
| quiescent current, no load (uA) | at most 50 | 43.6 | | | | met |
| function at every corner (mV from 1.4 V) | at most 42 | 1.2 | 1.6 | 1.5 | 3.5 | met |
| start-up, 10 us ramp, worst of 0 and 20 mA (us) | at most 50 | 20.4 | 31.7 | 20.1 | 14.3 | met |
| start-up with VIN up, reference held dead (us) | at most 50 | 16.4 | 11.2 | 17.2 | 10.7 | met |
| highest Vout with VREF held at 0 V (V) | at most 0.2 | 0.080 | 0.068 | 0.100 | 0.088 | met |
| follower overshoot, 0 and 20 mA (%) | at most 20 | 0.02 | 0.02 | 0.02 | 0.03 | met |
| ringing after 0.2 mA steps at 1 and 20 mA (%) | at most 25 | 4.1 | 2.9 | 3.0 | 1.9 | met |
| FDA current at rest (uA) | at most 0.1 | 0.0002 | 0.00001 | 0.0023 | 0.031 | met |
| FDA gate current at a 4 V/us droop, in circuit (uA) | at least 200 | 358 | 276 | 336 | 430 | met |
| model against transistors, undershoot (%) | at most 15 | 1.3 | 1.2 | 6.7 | 0.05 | met |
| model's amplifier Gm at 20 mA (uS) | at least 214 | 252.7 | 270.0 | 238.5 | 228.7 | met |
| stretch: undershoot (mV) | at most 100 | 133.3 | 150.4 | 148.4 | 167.7 | missed |
| stretch: PSRR at 1 MHz (dB) | at least 10 | 7.2 | 6.8 | 5.6 | 7.6 | missed |

The mismatch rows give the range over 30 fixed-seed samples. The phase margin is the lower of two breaks, at FB and at the pass gate. The burst, release settling, line step, light step, release overshoot, ringing, the VREF-low start-up, the FDA rows and the model's Gm are rows of the project's own. Each missed row had three or more recorded attempts (`doc/failures.md`), and `signoff/pending` gives each one's reason. The two undershoot rows come from the load step. These figures hold for a 500 ns edge. A slower edge dips deeper, because the late hold-off holds the falling half off once its events come more than about 100 ns apart. With a 5 us edge the 0 to 20 mA step dips more than 150 mV at tt and ff_hot (257.7 and 290.3 mV, scratch copies of `load_step` with the rise stretched to 5 us, core extracted, one run at each corner, 2026-12-25, `doc/failures.md`). The load step also prints the time until the array carries 1 mA: 29.1, 32.0, 30.6 and 27.6 ns at the four corners, against the plan's budget of 20 ns at tt and 24 ns at the slowest corner. The light step also prints the lowest VOUT within 10 us of its edge, which no row judges. For 0.2, 0.5 and 1 mA it lies 155, 213 and 237 mV under 1.4 V at tt, 129, 158 and 109 mV at ss_cold, 155, 223 and 260 mV at ss_hot and 147, 224 and 256 mV at ff_hot, deeper than the 0 to 20 mA step's first dip. That dip follows a single event of the falling half, after which the follower stays cut off while VOUT falls back (`doc/failures.md`, "Relaxation cycle at a light load"), and it is still open.

Each drawn block also has a row of its own, judged on its extracted layout in its own configuration (`signoff run signoff/euryldo_{ea,buf,fda}.toml`). `doc/crossings.md` holds short benches at three corner crossings that CI leaves out (`make crossings`). Those were last run on 2026-12-24, before the FDA's third fast path, and were not repeated on this circuit.

| Block row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| amplifier Gm at the tail current of a 20 mA load (uS) | at least 214 | 267.8 | 305.9 | 243.7 |
| follower gate-node resistance at 1 mA, 100 kHz (ohm) | at most 9700 | 7494 | 4787 | 8126 |
| FDA gate current at a 4 V/us droop (uA) | at least 200 | 658.9 | 937.8 | 364.6 |

These come from each configuration's own run in the same CI run, and every one is met.

## Load step

![Load step and release at tt](curve_load_step.png)

Output voltage and load current for the 0 to 20 mA step and its release, 500 ns edges, 100 pF, at tt (`signoff sim load_step`, core extracted, `make curves`, 2026-12-25). The falling half fires about 20 ns into the edge, the array carries 1 mA at 29 ns, and VOUT bottoms out 133 mV down. The slope sense then ends the event, and VOUT swings back to its idle level 53 ns into the edge without passing it by more than 3 mV. While the load keeps rising, the falling half fires again about every 25 ns for the next 100 ns, so VOUT swings between 1.31 and 1.40 V (88 mV, then 37, 45 and 16 mV) before a slower sag whose deepest point (1.274 V) comes about 300 ns into the edge. We do not count these swings as settled behaviour. It is described with its waveforms in `doc/failures.md` and is still open. On release the rising half fires twice near the end of the edge, the release sink holds VOUT near 1.56 V, and VOUT then returns only at the bleed's 75 to 80 mV/us, so it takes 3.4 us to settle.

## Loop gain

![Loop gain at 0, 1 and 20 mA](curve_loop_gain.png)

Loop gain magnitude and phase at tt for 0, 1 and 20 mA, broken at the feedback node (solid) and at the pass gate (dashed) (`signoff sim stability`, core extracted, `make curves`). The pass-gate break sets the worst margin at every load.

## PSRR

![PSRR at 20 mA](curve_psrr.png)

Power-supply rejection at 20 mA with 100 pF at tt, ss_cold and ff_hot (`signoff sim psrr`, core extracted, `make curves`, 2026-12-25). At ss_cold the 6 mm array is in triode with 0.3 V across it, so the low-frequency rejection flattens at 45 dB, and 42.4 dB remain at 10 kHz. A 3 pF capacitor from VIN into the amplifier's pull-up mirror makes the gate follow VIN, and the supply paths of each block are separated in `doc/failures.md` ("What the supply paths are").

## Mismatch

![VOUT over 30 mismatch samples](curve_mismatch.png)

VOUT over the 30 fixed-seed mismatch samples at tt, for a 1.7 V supply with 20 mA and a 1.95 V supply with no load, limits dashed (`signoff sim mismatch --samples 30`, core extracted, `make curves`).

## Start-up

![Start-up at 0 and 20 mA](curve_startup.png)

VIN, VREF and VOUT during a 10 us ramp of VIN and VREF together, at no load and at 20 mA, at tt (`signoff sim startup`, core extracted, `make curves`, 2026-12-25). The amplifier's detectors hold the gate at VIN until VREF passes about 0.3 V. At no load VOUT then rises at about 0.11 V/us and reaches regulation at 20.4 us, just after the plotted span. At 20 mA it is regulated by 16.5 us.

## Layout

![The amplifier, the buffer and the FDA](layout_core.png)

The amplifier (131 x 102 um), the buffer (62 x 22 um) and the FDA (104 x 99 um) are drawn in Magic by `make layout`, and the picture comes from `make plots`. The pass array, the divider and the bias are not drawn yet, so no figure above is of a whole extracted layout.

## Real-number model

`model/euryldo.sv` is a real-number SystemVerilog model for chip simulations. Its ports are `vin`, `vref` and `iload` (inputs) and `vout` (output), all `real`, in volts and amperes. It integrates three nodes on a fixed 0.1 ns step: the amplifier's output on C_c, the pass gate on its own capacitance and on the 3 pF Miller capacitor, and VOUT on the load capacitance. Each node takes an exponential step towards its own conductance, and the three are coupled through the inverse of their capacitance matrix. The amplifier's Gm follows its tail current, which grows with the array's current through the sense finger, and its output current is limited by a tanh. The follower is a resistance to the gate that sources at most its pull-up current, the array follows an EKV law in Vsg, and the FDA's rising half passes a current that grows exponentially with the lagged output slope above a threshold. The falling half follows the schematic's own equations. The slow sense is the drop of SP below its rest level, which C1 couples from VOUT while Rb relaxes it towards B, and B itself sags and recovers through its replica. Mo on that drop pulls N1 up against Mk and Msub, Mk is turned off by the fast sense (the drop of FD below BF), and N1 integrates the difference, so an event starts once the slow sense outruns the pull-down and ends once VOUT stops falling and Mk returns. With N1 high the sinks pass what the clamp allows, an EKV law of the gate level that closes near the replica finger's Vsg and that reaches a fast gate swing a few nanoseconds late. Each half is held off for a fixed time after the other fired, and a falling event that is not followed by another within the late hold-off's start holds the falling half off for the hold's length.

`model/fit.py` takes every parameter from ngspice runs of the blocks at the corner being judged: the amplifier's Gm, output conductance and largest output current at seven tail currents, the array's current and sense current against Vsg, its gate capacitances, the divider, the bias start-up, the follower's level shift, gate-node resistance and current limits, the FDA driven along droops, rises and a replay of the transistors' own load step (for the falling half's on-times, the rising half and the hold-offs), and the FDA with N1 held high by a steady fall while its gate is swept slowly and pulled down fast (for the clamp and the OUT sink). The FDA's time constants (Rb with C1 and Cb, the replica's recovery, Rf with Cf) and Msub's share of the pull-down are set from the schematic's design values rather than fitted, and so are the start and length of the late hold-off (97 and 388 ns, from a 0 to 0.5 mA step at tt on the schematic; 78 to 125 ns and 379 to 398 ns over the four corners). It runs as the `model` bench of `signoff/euryldo.toml`, which also simulates the whole regulator on the same step and compares the two undershoots. The defaults in the model are its tt fit with the amplifier and buffer extracted and the FDA from its schematic. Any other fit is given as plusargs, which `fit.py` writes to `model.plusargs` in its run folder.

| Corner | Model undershoot (mV) | Transistor undershoot (mV) | Agreement (%) |
|---|---|---|---|
| tt | 131.6 | 133.2 | 1.3 |
| ss_cold | 152.2 | 150.4 | 1.2 |
| ss_hot | 137.7 | 147.6 | 6.7 |
| ff_hot | 167.6 | 167.7 | 0.05 |

These come from the `model` bench in the `signoff run` of 2026-12-25 above (core extracted). Its transistor run stops at 30 us with the step at 20 us, so its transistor figures differ from `load_step`'s by up to 0.8 mV.

![Model against transistors](curve_model_step.png)

VOUT for the 0 to 20 mA step at tt, model against transistors (`signoff sim model`, core extracted, `make curves`, 2026-12-25). The model catches the first dip within 2 mV and fires again after it as the transistors do, with smaller swings. It reaches the later sag about 140 ns early and 16 mV shallower, and it overshoots its final level by about 13 mV near 1 us where the transistors do not. Use it for the depth and timing of the first dip and for slow behaviour, not for the swings in the first 300 ns.

`model/euryldo_tb.sv` is a self-checking testbench around the model. It starts the regulator with VREF fixed and with VREF ramping with VIN, steps the load from 0 to 20 mA and back, steps VIN between 1.8, 1.95 and 1.7 V at 20 mA, and holds 0.2 and 0.5 mA for 55 us each after a 500 ns edge from no load. It checks the start-up time, the settled level at each load and supply, the step's settling, that VOUT lies within 42 mV of 1.4 V over the last 5 us of each light load (7.5 and 6.4 mV) and that every sample of VOUT is finite, and it prints the undershoot, the release overshoot and the line-step peaks. `make model-test` runs it in Icarus and in Verilator, which must print the same figures, and CI runs it. With the default parameters (the tt fit) it prints an undershoot of 126.0 mV, a release overshoot of 237.0 mV, line-step peaks of +20.3, -34.4 and +13.6 mV, and settling of 0.65 us after the step and 4.17 us after the release (`make model-test`, 2026-12-25). The model shows no relaxation cycle at the light loads even with its late hold-off turned off (`+late_hold=0`), because its first event there lifts VOUT by at most 30 mV (model with its defaults, `model/step_tb.sv` at 0.2 to 2 mA) where the transistors lift it by 60 to 190 mV (scratch copies of `light_step`, schematic, tt to ff_hot), so these two checks do not test the hold. The hold did not change any model run that was compared with and without it (0.5, 2 and 20 mA steps on `model/step_tb.sv`, default parameters). The model's release overshoot is well above the transistors' 160 mV. The model has no release sink, and no row compares the release, so this was not examined further.

## Long records on the model

`make records` runs three records that are too long for CI, on the model with its default parameters, and again with a fitted parameter file when `MODEL_PARAMS=FILE` is given. The figures below come from one run of 2026-12-25 in Verilator, with the defaults and with the fit that the `model` bench wrote at ss_cold in the `signoff run` above (core extracted).

| Record | Figure | Default (tt fit) | ss_cold fit |
|---|---|---|---|
| load pattern, 2 ms, 312 steps between 0 and 20 mA, fixed seed | worst undershoot (mV) | 134.5 | 167.8 |
| | worst overshoot (mV) | 196.7 | 169.8 |
| | worst error 2 us after an edge (mV) | 84.4 | 106.7 |
| line sweep, 1.7 to 1.95 V and back in 1 ms | line regulation at 0 mA (mV/V) | 22.7 | 2.9 |
| | line regulation at 20 mA (mV/V) | 27.6 | 3.2 |
| load step with 50 pF | undershoot / overshoot (mV) | 148.8 / 235.8 | 160.4 / 208.3 |
| load step with 100 pF | undershoot / overshoot (mV) | 126.0 / 237.0 | 149.8 / 208.4 |
| load step with 150 pF | undershoot / overshoot (mV) | 119.1 / 235.0 | 145.3 / 206.7 |
| load step with 200 pF | undershoot / overshoot (mV) | 115.0 / 232.5 | 142.8 / 204.8 |

The line regulation of the two sets differs by a factor of eight. The default parameters keep the amplifier and buffer of an earlier fit, and no transistor run of the line sweep was made to say which is closer. In the load pattern the worst error 2 us after an edge is 84 mV with the defaults, far outside the 14 mV band of the settling row. That row covers the plain 0 to 20 mA step, which the testbench above shows settling in 0.65 us, so the slow edges of the pattern were not examined further.
