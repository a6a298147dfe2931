# euryldo datasheet

euryldo is a capacitor-less low-dropout regulator for a microcontroller's 1.4 V core rail in SKY130 (sky130A). It runs from 1.7 to 1.95 V and supplies 0 to 20 mA into a load with 100 pF beside it, with no capacitor of its own on the output. A capacitor C_f senses the output's slope, and a fast detector amplifier (FDA) pulls the pass gate and the error amplifier's output down while VOUT falls and pushes them up while it rises, ahead of the slower main loop. The technique follows "Full on-chip low dropout voltage regulator with an enhanced transient response for low power systems" (Ameziane et al., sections 2.1 to 2.3).

The main loop and its start-up meet the specification at every corner. The load-step undershoot and release overshoot, the PSRR at 10 kHz at ss_cold and the output during a supply ramp with a dead reference do not, and they are listed below with their figures.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.7 to 1.95 V | also the n-well of every PMOS but the input pair, the follower and the level shift |
| VSS | ground | 0 V | substrate |
| VREF | input | 0.6 V | drives MOS gates only; the benches feed it through 10 kohm |
| VOUT | output | 1.4 V, 0 to 20 mA | 100 pF of load capacitance assumed beside the load |

## Operating range

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VIN | 1.7 | 1.8 | 1.95 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference VREF | | 0.6 | | V |
| Output VOUT | | 1.4 | | V |
| Load current | 0 | | 20 | mA |
| Load capacitance | | 100 | | pF |

## Results

Every figure in the four corner columns comes from one `signoff run signoff/euryldo.toml` of 2026-12-24, with the amplifier, the buffer and the FDA extracted from their layouts (Magic, capacitance only) and the bias, the pass array and the divider simulated from their schematics. The last column is the same row at tt with every block as a schematic, from a run of the same configuration without the layout keys on the same day. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_hot (1.95 V, 85 C), with passives high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | tt, schematic | Status |
|---|---|---|---|---|---|---|---|
| undershoot, 0 to 20 mA in 500 ns (mV) | at most 150 | 202 | 181 | 219 | 199 | 185 | missed |
| settling to 14 mV (us) | at most 2 | 0.56 | 0.66 | 0.66 | 0.55 | 0.55 | met |
| phase margin, worst of 0, 1, 20 mA (deg) | at least 45 | 63.4 | 61.1 | 63.0 | 65.6 | 61.6 | met |
| Vout, 30 mismatch samples, 1.7 V, 20 mA (V) | 1.358 to 1.442 | 1.388 to 1.415 | 1.379 to 1.407 | 1.388 to 1.415 | 1.394 to 1.422 | 1.385 to 1.414 | met |
| Vout, 30 mismatch samples, 1.95 V, 0 mA (V) | 1.358 to 1.442 | 1.394 to 1.422 | 1.386 to 1.415 | 1.394 to 1.423 | 1.403 to 1.431 | 1.389 to 1.421 | met |
| PSRR at 10 kHz, 20 mA (dB) | at least 40 | 42.9 | 33.3 | 41.2 | 43.6 | 43.3 | missed at ss_cold |
| quiescent current, no load (uA) | at most 50 | 35.1 | | | | 35.1 | met |
| function at tt (mV from 1.4 V) | at most 42 | 8.3 | | | | 8.3 | met |
| function at every corner (mV) | at most 42 | 8.3 | 7.0 | 8.7 | 17.0 | 8.3 | met |
| start-up, 10 us ramp, 0 and 20 mA (us) | at most 50 | 11.0 | 14.8 | 9.8 | 11.7 | 11.2 | met |
| start-up with VIN up, reference held dead (us) | at most 50 | 5.2 | 9.5 | 3.9 | 2.3 | 4.9 | met |
| follower overshoot, 0 and 20 mA (%) | at most 20 | 0.02 | 0.03 | 0.02 | 0.02 | 0.05 | met |
| release overshoot, 20 to 0 mA in 500 ns (mV) | at most 150 | 201 | 178 | 226 | 224 | 196 | missed |
| ringing after 0.2 mA steps at 1 and 20 mA (%) | at most 25 | 0.004 | 0 | 0.012 | 0.004 | 0.66 | met |
| highest Vout with VREF held at 0 V (V) | at most 0.2 | 0.79 | 0.43 | 0.84 | 1.10 | 0.77 | missed |
| FDA current at rest (uA) | at most 0.1 | 0.0001 | 0.00001 | 0.0022 | 0.031 | 0.0001 | met |
| FDA gate current at a 4 V/us droop, in circuit (uA) | at least 200 | 259 | 251 | 259 | 273 | | met |
| model against transistors, undershoot (%) | at most 15 | 6.1 | 10.6 | 4.1 | 4.3 | | met |
| model's amplifier Gm at 20 mA (uS) | at least 214 | 278 | 298 | 265 | 253 | | met |
| stretch: undershoot (mV) | at most 100 | 202 | 181 | 219 | 199 | 185 | missed |
| stretch: PSRR at 1 MHz (dB) | at least 10 | 4.5 | 4.0 | 3.4 | 4.8 | 5.0 | missed |

The mismatch rows give the range over 30 fixed-seed samples. The phase margin is the lower of two breaks, at FB and at the pass gate. Release overshoot, ringing, the VREF-low start-up, the FDA rows and the model's Gm are rows of the project's own. The four missed rows each had three or more recorded attempts (`doc/failures.md`), and `signoff/pending` gives each one's reason.

Each drawn block also has a row of its own, judged on its extracted layout in its own configuration (`signoff run signoff/euryldo_{ea,buf,fda}.toml`, 2026-12-24), and `doc/crossings.md` holds the same short benches at three corner crossings that CI leaves out (`make crossings`, 2026-12-24). Every one of those rows is met.

| Block row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| amplifier Gm at the tail current of a 20 mA load (uS) | at least 214 | 293.5 | 334.9 | 267.8 |
| follower gate-node resistance at 1 mA, 100 kHz (ohm) | at most 9700 | 7496 | 4787 | 8351 |
| FDA gate current at a 4 V/us droop (uA) | at least 200 | 410 | 520 | 355 |

## Load step

![Load step and release at tt](curve_load_step.png)

Output voltage and load current for the 0 to 20 mA step and its release, 500 ns edges, 100 pF, at tt (`signoff sim load_step`, core extracted, `make curves`). The first droop is caught 30 ns into the edge, when the load has reached about 1.2 mA. The FDA's two halves then pass VOUT back and forth at about 30 MHz for 150 ns, and with the core extracted a later dip is the deepest. On release the gate can rise only as fast as the follower's 6 uA pull-up and the FDA's rising half allow, so VOUT overshoots by about 200 mV and takes 3.3 us to settle.

## Loop gain

![Loop gain at 0, 1 and 20 mA](curve_loop_gain.png)

Loop gain magnitude and phase at tt for 0, 1 and 20 mA, broken at the feedback node (solid) and at the pass gate (dashed) (`signoff sim stability`, core extracted, `make curves`). The pass-gate break sets the worst margin at every load.

## PSRR

![PSRR at 20 mA](curve_psrr.png)

Power-supply rejection at 20 mA with 100 pF at tt, ss_cold and ff_hot (`signoff sim psrr`, core extracted, `make curves`). At ss_cold the 6 mm array is in triode with 0.3 V across it, so the supply reaches VOUT through its output conductance and the rejection at 10 kHz is 33 dB.

## Mismatch

![VOUT over 30 mismatch samples](curve_mismatch.png)

VOUT over the 30 fixed-seed mismatch samples at tt, for a 1.7 V supply with 20 mA and a 1.95 V supply with no load, limits dashed (`signoff sim mismatch --samples 30`, core extracted, `make curves`).

## Start-up

![Start-up at 0 and 20 mA](curve_startup.png)

VIN, VREF and VOUT during a 10 us ramp of VIN and VREF together, at no load and at 20 mA, at tt (`signoff sim startup`, core extracted, `make curves`).

## Layout

![The amplifier, the buffer and the FDA](layout_core.png)

The amplifier (87 x 102 um), the buffer (62 x 22 um) and the FDA (62 x 101 um) are drawn in Magic by `make layout`; the picture comes from `make plots`. The pass array, the divider and the bias are not drawn yet, so no figure above is of a whole extracted layout.

## Real-number model

`model/euryldo.sv` is a real-number SystemVerilog model for chip simulations. Its ports are `vin`, `vref` and `iload` (inputs) and `vout` (output), all `real`, in volts and amperes. It integrates three nodes on a fixed 0.1 ns step: the amplifier's output on C_c, the pass gate on its own capacitance and on the 3 pF Miller capacitor, and VOUT on the load capacitance. Each node takes an exponential step towards its own conductance, and the three are coupled through the inverse of their capacitance matrix. The amplifier's Gm follows its tail current, which grows with the array's current through the sense finger, and its output current is limited by a tanh. The follower is a resistance to the gate that sources at most its pull-up current, the array follows an EKV law in Vsg, and the FDA's rising half passes a current that grows exponentially with the lagged output slope above a threshold. The falling half follows the schematic's own equations. The slow sense is the drop of SP below its rest level, which C1 couples from VOUT while Rb relaxes it towards B, and B itself sags and recovers through its replica. Mo on that drop pulls N1 up against Mk and Msub, Mk is turned off by the fast sense (the drop of FD below BF), and N1 integrates the difference, so an event starts once the slow sense outruns the pull-down and ends once VOUT stops falling and Mk returns. With N1 high the sinks pass what the clamp allows, an EKV law of the gate level that closes near the replica finger's Vsg and that reaches a fast gate swing a few nanoseconds late. Each half is held off for a fixed time after the other fired.

`model/fit.py` takes every parameter from ngspice runs of the blocks at the corner being judged: the amplifier's Gm, output conductance and largest output current at seven tail currents, the array's current and sense current against Vsg, its gate capacitances, the divider, the bias start-up, the follower's level shift, gate-node resistance and current limits, the FDA driven along droops, rises and a replay of the transistors' own load step (for the falling half's on-times, the rising half and the hold-offs), and the FDA with N1 held high by a steady fall while its gate is swept slowly and pulled down fast (for the clamp and the OUT sink). The FDA's time constants (Rb with C1 and Cb, the replica's recovery, Rf with Cf) and Msub's share of the pull-down are set from the schematic's design values rather than fitted. It runs as the `model` bench of `signoff/euryldo.toml`, which also simulates the whole regulator on the same step and compares the two undershoots. The defaults in the model are its tt fit with the amplifier and buffer extracted and the FDA from its schematic. Any other fit is given as plusargs, which `fit.py` writes to `model.plusargs` in its run folder.

| Corner | Model undershoot (mV) | Transistor undershoot (mV) | Agreement (%) |
|---|---|---|---|
| tt | 185.8 | 197.9 | 6.1 |
| ss_cold | 199.8 | 180.7 | 10.6 |
| ss_hot | 210.5 | 219.5 | 4.1 |
| ff_hot | 190.2 | 198.8 | 4.3 |

These come from the `model` bench in the `signoff run` above (core extracted). Its transistor run stops at 30 us with the step at 20 us, so at tt it reads 198 mV where `load_step` reads 202 mV. At ss_cold the model's C_c of 13.8 pF (high passives) slows its recovery, which is why that corner agrees least.

![Model against transistors](curve_model_step.png)

VOUT for the 0 to 20 mA step at tt, model against transistors (`signoff sim model`, core extracted, `make curves`). The model catches the first droop to within a few millivolts but does not ring, and between 100 and 400 ns it sits up to about 110 mV below the transistors, which recover faster after their burst. Use it for the depth and timing of the first droop and for slow behaviour, not for the waveform in the first 400 ns after the FDA fires.

`model/euryldo_tb.sv` is a self-checking testbench around the model. It starts the regulator with VREF fixed and with VREF ramping with VIN, steps the load from 0 to 20 mA and back, and steps VIN between 1.8, 1.95 and 1.7 V at 20 mA. It checks the start-up time, the settled level at each load and supply, the step's settling and that every sample of VOUT is finite, and it prints the undershoot, the release overshoot and the line-step peaks. `make model-test` runs it in Icarus and in Verilator, which must print the same figures, and CI runs it. With the default (tt) parameters it prints an undershoot of 185.8 mV, a release overshoot of 197.2 mV, line-step peaks of +20.4, -34.4 and +13.7 mV, and settling of 0.74 us after the step and 3.95 us after the release.

## Long records on the model

`make records` runs three records that are too long for CI, on the model with its default parameters, and again with a fitted parameter file when `MODEL_PARAMS=FILE` is given. The figures below come from one run of 2026-12-24 in Verilator, with the defaults and with the fit that the `model` bench wrote at ss_cold (core extracted).

| Record | Figure | Default (tt fit) | ss_cold fit |
|---|---|---|---|
| load pattern, 2 ms, 312 steps between 0 and 20 mA, fixed seed | worst undershoot (mV) | 175.9 | 198.9 |
| | worst overshoot (mV) | 166.6 | 132.5 |
| | worst error 2 us after an edge (mV) | 68.4 | 57.1 |
| line sweep, 1.7 to 1.95 V and back in 1 ms | line regulation at 0 mA (mV/V) | 22.7 | 23.9 |
| | line regulation at 20 mA (mV/V) | 27.6 | 27.0 |
| load step with 50 pF | undershoot / overshoot (mV) | 196.0 / 204.5 | 196.1 / 179.3 |
| load step with 100 pF | undershoot / overshoot (mV) | 185.8 / 197.2 | 199.1 / 166.1 |
| load step with 150 pF | undershoot / overshoot (mV) | 183.4 / 197.0 | 202.5 / 166.5 |
| load step with 200 pF | undershoot / overshoot (mV) | 183.0 / 195.8 | 206.1 / 165.8 |

Every load record misses the specification's 150 mV on undershoot, as the transistors do. In the load pattern the worst error 2 us after an edge is 68 mV with the defaults, far outside the 14 mV band of the settling row. That row covers the plain 0 to 20 mA step, which the testbench above shows settling in 0.74 us, so the slow edges of the pattern were not examined further. No transistor run of the line sweep was made to compare with the model's line regulation.
