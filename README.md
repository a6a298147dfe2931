# euryldo

euryldo is a capacitor-less low-dropout regulator for a microcontroller's 1.4 V core rail in SKY130 (sky130A). It takes 1.7 to 1.95 V and delivers 0 to 20 mA into a load with 100 pF beside it, with no capacitor of its own on the output. It ports the fast-detector-amplifier (FDA) LDO of "Full on-chip low dropout voltage regulator with an enhanced transient response for low power systems" (Ameziane et al., sections 2.1 to 2.3). A capacitor C_f senses the output's slope, and the FDA pulls the pass gate and the amplifier's output down while the output falls, and pushes them up while it rises, before the slow loop can follow. The circuit is stable at every corner and load and regulates everywhere; the load-step figures and PSRR at ss_cold are still open (see the table). The amplifier, the buffer and the FDA are drawn in Magic, and every row is judged with them extracted.

```
 VIN ──┬──────────────┬───────────────┬─────────────────────┐
       │              │               │                     │
   euryldo_bias   euryldo_ea      euryldo_buf           euryldo_pass (6 mm pfet_01v8)
   NBIAS, PBIAS   PMOS pair,      flipped source        │ GATE  C_m (3 pF) to VOUT
       │          push-pull  OUT  follower with a        │ SENSEA ─► ea TAIL
 VREF ─┼────────► REF   ────────► IN  level-shifted GATE ─┘
       │          FB ◄──┐   ▲         shunt     ▲
       │          CC ─┐ │   │ sink on a fall,    │ sink on a fall,
       │              │ │   │ source on a rise   │ source on a rise
       │              │ │   └──── euryldo_fda ───┘ ◄── C_f ── VOUT ──► load
       │              │ └──── FB ── euryldo_div (7 x res_high_po, C_ff, 15 uA bleed)
       │              └─ C_c (12 pF) ────────────────────────── VOUT
 VSS ──┴──────────────────────────────────────────────────────────────
```

## Results

Every figure in the four corner columns comes from one `signoff run signoff/euryldo.toml` of 2026-12-24, with the amplifier, the buffer and the FDA extracted from their layouts (Magic, capacitance only) and the bias, the pass array and the divider simulated from their schematics. The last column is the same row at tt with every block as a schematic, from a run of the same configuration without the layout keys on the same day. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C), ff_hot (1.95 V, 85 C), with passives high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | tt, schematic | Status |
|---|---|---|---|---|---|---|---|
| undershoot, 0 to 20 mA in 500 ns (mV) | at most 150 | 202 | 181 | 219 | 199 | 185 | pending |
| settling to 14 mV (us) | at most 2 | 0.56 | 0.66 | 0.66 | 0.55 | 0.55 | met |
| phase margin, worst of 0, 1, 20 mA (deg) | at least 45 | 63.4 | 61.1 | 63.0 | 65.6 | 61.6 | met |
| Vout, mismatch, 1.7 V, 20 mA (V) | 1.358 to 1.442 | 1.388 to 1.415 | 1.379 to 1.407 | 1.388 to 1.415 | 1.394 to 1.422 | 1.385 to 1.414 | met |
| Vout, mismatch, 1.95 V, 0 mA (V) | 1.358 to 1.442 | 1.394 to 1.422 | 1.386 to 1.415 | 1.394 to 1.423 | 1.403 to 1.431 | 1.389 to 1.421 | met |
| PSRR at 10 kHz, 20 mA (dB) | at least 40 | 42.9 | 33.3 | 41.2 | 43.6 | 43.3 | pending |
| quiescent current, no load (uA) | at most 50 | 35.1 | | | | 35.1 | met |
| function at tt (mV from 1.4 V) | at most 42 | 8.3 | | | | 8.3 | met |
| function at every corner (mV) | at most 42 | 8.3 | 7.0 | 8.7 | 17.0 | 8.3 | met |
| start-up, 10 us ramp, 0 and 20 mA (us) | at most 50 | 11.0 | 14.8 | 9.8 | 11.7 | 11.2 | met |
| start-up with VIN up, reference held dead (us) | at most 50 | 5.2 | 9.5 | 3.9 | 2.3 | 4.9 | met |
| follower overshoot, 0 and 20 mA (%) | at most 20 | 0.02 | 0.03 | 0.02 | 0.02 | 0.05 | met |
| release overshoot, 20 to 0 mA in 500 ns (mV) | at most 150 | 201 | 178 | 226 | 224 | 196 | pending |
| ringing after 0.2 mA steps at 1 and 20 mA (%) | at most 25 | 0.004 | 0 | 0.012 | 0.004 | 0.66 | met |
| highest Vout with VREF held at 0 V (V) | at most 0.2 | 0.79 | 0.43 | 0.84 | 1.10 | 0.77 | pending |
| FDA current at rest (uA) | at most 0.1 | 0.0001 | 0.00001 | 0.0022 | 0.031 | 0.0001 | met |
| model against transistors (%) | at most 15 | | | | | | not built |
| stretch: undershoot (mV) | at most 100 | 202 | 181 | 219 | 199 | 185 | missed |
| stretch: PSRR at 1 MHz (dB) | at least 10 | 4.5 | 4.0 | 3.4 | 4.8 | 5.0 | missed |

The mismatch rows give the range over 30 fixed-seed samples. The phase margin is the lower of two breaks, at FB and at the pass gate, with the FDA on the buffer's side of the gate break. Release overshoot, ringing, the VREF-low start-up and the FDA's rest current are rows of the project's own. `signoff/pending` gives the reason for each open row, and `doc/failures.md` the attempts behind it. The drawn core costs 18 mV of undershoot at tt. Most of it is the FDA's N1 node, about 24 fF once drawn, which delays the droop half by 2 ns, and the burst of ringing that follows the FDA's first pull then dips deeper than the first droop (`doc/failures.md`).

Each drawn block also has a row of its own, in its own configuration of kind analog, judged on its extracted layout at tt and the two extremes. These come from `signoff run signoff/euryldo_{ea,buf,fda}.toml` of 2026-12-24; the schematic column is `signoff sim ... --corner tt --schematic` of the same bench.

| Block row | Limit | tt | ss_cold | ff_hot | tt, schematic |
|---|---|---|---|---|---|
| amplifier Gm at the tail current of a 20 mA load (uS) | at least 214 | 293.5 | 334.9 | 267.8 | 293.5 |
| follower gate-node resistance at 1 mA, 100 kHz (ohm) | at most 9700 | 7496 | 4787 | 8351 | 7512 |
| FDA gate current at a 4 V/us droop (uA) | at least 200 | 410 | 520 | 355 | 405 |

The bounds are the schematic's worst with a margin, because the loop was sized on the schematic (the reason is in each row). The block benches bias the block with kit diodes at 0.5 uA and hold its other ports at their typical levels, so they are not the in-circuit figures at the extreme corners.

The whole-circuit block benches print figures that no row holds, for the model that comes later. From the extracted run above, the follower's gate-node resistance at 100 kHz (`buffer_step`) is 6.4 to 9.0 kohm at every corner and bias, and the FDA (`fda_step`, with the array at its 16 uA of bleed and divider) sinks 251 to 273 uA from the gate at a 4 V/us fall, reaches 50 uA 26.3 to 28.9 ns after the fall starts, and first passes 1 uA at 1.77 to 1.85 V/us on a steepening fall.

## Layout

![The amplifier, the buffer and the FDA, side by side](doc/layout_core.png)

The amplifier, the buffer and the FDA are drawn in Magic, each by a short Tcl script in `layout/` that places the kit's device generators and wires them (`layout/draw.tcl` holds the few drawing helpers they share). `make layout` writes their GDS into `build/layout/`, and `make plots` draws the pictures in `doc/` from it with `layout/plot.py` (the three above, and each block alone in `doc/layout_ea.png`, `doc/layout_buf.png` and `doc/layout_fda.png`). Each block's configuration runs KLayout's DRC deck and Magic's rules (no error), netgen's LVS against the schematic (a match) and a capacitance extraction, from the same run as the table above.

| Block | Size (um) | Wiring (fF) | Matching |
|---|---|---|---|
| `euryldo_ea` | 87 x 102 | 914 | pair in two rows of two-finger units, ABBA over BAAB, with a TAIL dummy at each end, in its own TAIL well; NMOS loads and mirrors interdigitated in one row (O A B C O O C B A O) and PMOS mirror in one row (O C O), with dummies; C_c as 4 x 4 units of 19 um, bottom plates on CC (VOUT) |
| `euryldo_buf` | 62 x 22 | 304 | PBIAS sources in one VIN well (M1 x 6, M7, M7, M1 x 6); follower as 40 fingers in a well on GATE; level shift in a well on Y; shunt beside the GATE strap; damping resistor as one bar |
| `euryldo_fda` | 62 x 101 | 639 | Mo x 4, Mpr, Mo x 4; Msub x 6, Mbs, Msub x 6; Mn2 and Mn3 on both sides of Mn1, and Mp4 and Mp5 on both sides of Mp3; Mon x 2, Mnr, Mon x 2; Mpsub x 3, Mbp, Mpsub x 3; C_f, C2 and Cb with bottom plates on VOUT, VOUT and VIN |

Of the amplifier's 914 fF of wiring, 554 fF lie from CC to OUT beside the MIM units, about 5% of C_c. A single 19 um unit extracted alone shows 32 fF of such coupling, so it comes from how the kit's extraction treats a MIM unit rather than from the wiring. It is kept, which errs towards a slower loop. The FDA's resistors are drawn as the generator's straight segments (Rb as 2 x 12.5 um, Rn as 4 x 15 um). The kit's model adds an end resistance to each segment, so the extraction simulates a few percent more than the schematic's single bar, which the LVS does not compare.

The pass array, the divider and the bias are not drawn. One planted layout fault (`tests/faults/ea_pair_drain_open.patch`, in the amplifier's configuration) leaves one pair unit's drain open, and the LVS refuses it.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.7 to 1.95 V | also the n-well of every PMOS but the input pair, the follower and the level shift |
| VSS | ground | 0 V | substrate |
| VREF | input | 0.6 V | drives MOS gates only |
| VOUT | output | 1.4 V, 0 to 20 mA | external load only |

## Blocks

| Cell | Contents | Design current at tt, no load |
|---|---|---|
| `euryldo_bias` | beta-multiplier reference (K = 8, res_high_po) with a start-up branch that works with VIN static | 1.2 uA |
| `euryldo_ea` | lvt PMOS pair in its own well, NMOS mirror loads (W/L = 32, L = 2), push-pull output of ratio 2, C_c = 12 pF (MIM) | 2.5 uA |
| `euryldo_buf` | flipped source follower: lvt PMOS follower in its own well at 4 uA, a PMOS level shift that lifts the NMOS shunt's gate above the follower's drain, a 55 kohm damping resistor | 7 uA |
| `euryldo_fda` | droop half: C_f = 2 pF onto the gate of a PMOS sense at 4 uA, biased through 28 kohm from a replica that 4 pF holds to VIN, 2 uA threshold, 24 times into the gate and OUT; rise half: 0.5 pF onto a biased NMOS at 2 uA, 1 uA threshold, into OUT and the gate | 7 uA |
| `euryldo_pass` | 600 pfet_01v8 fingers of 10 x 0.18 um, a 3 pF Miller capacitor from the gate to VOUT, one sense finger of 1/1500 for the amplifier's tail | none |
| `euryldo_div` | seven res_high_po units of L = 143 um (ratio 7/3), C_ff = 0.15 pF, 15 uA bleed | 1.3 + 15 uA |

The design currents are sizing targets; the measured total is the quiescent row above. The top cell `spice/euryldo.spice` wires the six leaf cells. Each leaf is a drawn xschem schematic in `xschem/`, with the reason for each unusual size beside its device; the schematic is the source, and `make` netlists it.

The circuit departs from the plan in two places, each with its runs in `doc/failures.md`. No sense finger feeds the buffer, because a load-proportional share in the shunt made its loop unstable at 20 mA, so the buffer's gate node is 6 to 9 kohm rather than 500 and 150 ohm. A 3 pF Miller capacitor across the array couples VOUT to the gate with no delay instead. Without it the gate break at 20 mA still gives 55 deg at tt, but the 0 to 20 mA step at tt loses regulation (`make review`). The FDA's senses are not the plan's 1 kohm common gate: each half couples its own capacitor onto the gate of a biased transistor, the droop half's PMOS referred to VIN. A 4 uA common gate (8.7 kohm) delayed the FDA by about 20 ns, and a regulated one rang. Both halves rest off, so small supply ripple does not reach the gate (PSRR at tt is 43.3 dB with C_f and with C_f opened, `make review`). The FDA draws about 7 uA at rest against the plan's 6 uA.

## Using it

Two commands set up and use a fresh clone:

    make        # netlists and layouts, then the load step at tt (prints the undershoot)
    make test   # measurement tests, then signoff run on each configuration in signoff/

`make review` reruns the design-review cases of `doc/design_review.rst`.

The project needs `signoff`, the sign-off command installed on the machine, besides xschem, ngspice, Magic, GNU make, Python 3 and the sky130A kit under `$PDK_ROOT` (`make plots` also needs a Python with the klayout module, `$PYTHON_EXE`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`; CI accepts it and prints that list. `.ci/run` is the CI script; a whole run in a fresh clone with an empty HOME took 363 s on an 8-core machine (2026-12-24), most of it the sign-off of the whole regulator with the core extracted.

## Documents

- `doc/design_review.rst`: the faults found in the plan and in the first circuit, and the run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix, and the attempts behind every open row.
