# euryldo

euryldo is a capacitor-less low-dropout regulator for a microcontroller's 1.4 V core rail in SKY130 (sky130A). It takes 1.7 to 1.95 V and delivers 0 to 20 mA into a load with 100 pF beside it, with no capacitor of its own on the output. It ports the fast-detector-amplifier (FDA) LDO of "Full on-chip low dropout voltage regulator with an enhanced transient response for low power systems" (Ameziane et al., sections 2.1 to 2.3). A capacitor C_f senses the output's slope, and the FDA pulls the pass gate and the amplifier's output down while the output falls, and pushes them up while it rises, before the slow loop can follow. The circuit is stable at every corner and load and regulates everywhere; the load-step figures and PSRR at ss_cold are still open (see the table).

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

Every figure below comes from the schematic netlists (xschem leaf cells with the kit's junction areas and estimated wire loads), made by `signoff run signoff/euryldo.toml` on 2026-12-24. Nothing is extracted yet. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C), ff_hot (1.95 V, 85 C), with passives high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| undershoot, 0 to 20 mA in 500 ns (mV) | at most 150 | 185 | 172 | 205 | 187 | pending |
| settling to 14 mV (us) | at most 2 | 0.55 | 0.64 | 0.64 | 0.55 | met |
| phase margin, worst of 0, 1, 20 mA (deg) | at least 45 | 61.6 | 59.7 | 61.0 | 64.4 | met |
| Vout, mismatch, 1.7 V, 20 mA (V) | 1.358 to 1.442 | 1.385 to 1.414 | 1.375 to 1.406 | 1.385 to 1.415 | 1.391 to 1.421 | met |
| Vout, mismatch, 1.95 V, 0 mA (V) | 1.358 to 1.442 | 1.389 to 1.421 | 1.381 to 1.413 | 1.390 to 1.421 | 1.398 to 1.429 | met |
| PSRR at 10 kHz, 20 mA (dB) | at least 40 | 43.3 | 33.7 | 41.7 | 44.1 | pending |
| quiescent current, no load (uA) | at most 50 | 35.1 | | | | met |
| function at tt (mV from 1.4 V) | at most 42 | 8.3 | | | | met |
| function at every corner (mV) | at most 42 | 8.3 | 6.8 | 8.7 | 17.0 | met |
| start-up, 10 us ramp, 0 and 20 mA (us) | at most 50 | 11.2 | 14.4 | 9.8 | 11.6 | met |
| start-up with VIN up, reference held dead (us) | at most 50 | 4.7 | 8.9 | 3.8 | 2.0 | met |
| follower overshoot, 0 and 20 mA (%) | at most 20 | 0.05 | 0.07 | 0.04 | 0.05 | met |
| release overshoot, 20 to 0 mA in 500 ns (mV) | at most 150 | 196 | 169 | 221 | 220 | pending |
| ringing after 0.2 mA steps at 1 and 20 mA (%) | at most 25 | 0.9 | 0.005 | 0.001 | 0.0003 | met |
| highest Vout with VREF held at 0 V (V) | at most 0.2 | 0.77 | 0.42 | 0.85 | 1.06 | pending |
| FDA current at rest (uA) | at most 0.1 | 0.0001 | 0.0001 | 0.0015 | 0.031 | met |
| model against transistors (%) | at most 15 | | | | | not built |
| stretch: undershoot (mV) | at most 100 | 185 | 172 | 205 | 187 | missed |
| stretch: PSRR at 1 MHz (dB) | at least 10 | 5.0 | 4.5 | 3.9 | 5.3 | missed |

The mismatch rows give the range over 30 fixed-seed samples. The phase margin is the lower of two breaks, at FB and at the pass gate, with the FDA on the buffer's side of the gate break. Release overshoot, ringing, the VREF-low start-up and the FDA's rest current are rows of the project's own. `signoff/pending` gives the reason for each open row, and `doc/failures.md` the attempts behind it.

The block benches print figures that no row holds, for the model that comes later. From the same run, the follower's gate-node resistance at 100 kHz (`buffer_step`) is 6.4 to 9.0 kohm at every corner and bias, and the FDA alone (`fda_step`) sinks 265 to 393 uA from the gate at a 4 V/us fall, reaches 50 uA 25 to 28 ns after the fall starts, and first passes 1 uA at 1.8 V/us on a steepening fall (1.76 to 1.84 V/us over the corners).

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

    make        # netlists from the schematics, then the load step at tt (prints the undershoot)
    make test   # measurement tests, then signoff run on each configuration in signoff/

`make review` reruns the design-review cases of `doc/design_review.rst`.

The project needs `signoff`, the sign-off command installed on the machine, besides xschem, ngspice, GNU make, Python 3 and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`; CI accepts it and prints that list. `.ci/run` is the CI script; a whole run in a fresh clone with an empty HOME took 92 s on an 8-core machine (2026-12-24), most of it the sign-off.

## Documents

- `doc/design_review.rst`: the faults found in the plan and in the first circuit, and the run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix, and the attempts behind every open row.
