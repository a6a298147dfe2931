# euryldo

euryldo is a capacitor-less low-dropout regulator for a microcontroller's 1.4 V core rail in SKY130 (sky130A). It takes 1.7 to 1.95 V and delivers 0 to 20 mA into a load with 100 pF beside it, with no capacitor of its own on the output. It ports the fast-detector-amplifier (FDA) LDO of "Full on-chip low dropout voltage regulator with an enhanced transient response for low power systems" (Ameziane et al., sections 2.1 to 2.3): a capacitor C_f senses the rate of fall of the output and a current mirror pulls the error amplifier's output down while the slow loop catches up. This is the first whole circuit on transistors. It regulates at every corner, and several rows of the specification are still open (see the table).

```
 VIN ──┬──────────────┬───────────────┬───────────────┐
       │              │               │               │
   euryldo_bias   euryldo_ea      euryldo_buf     euryldo_pass (10 mm pfet_01v8)
   NBIAS, PBIAS   PMOS pair,      flipped source   │ GATE      │ SENSEA ─► ea TAIL
       │          push-pull  OUT  follower         │           │ SENSEB ─► buf
 VREF ─┼────────► REF   ────────► IN     GATE ─────┘           │
       │          FB ◄──┐     ▲                                 │
       │          CC ─┐ │     │ sink on droop                   ▼
       │              │ │  euryldo_fda ◄── C_f (5 pF) ────── VOUT ──► load
       │              │ │                                       │
       │              │ └──── FB ── euryldo_div (7 x res_high_po, C_ff, 15 uA bleed)
       │              └─ C_c (12 pF) ────────────────────────── VOUT
 VSS ──┴──────────────────────────────────────────────────────────────
```

## Results

Every figure below comes from the schematic netlists (xschem leaf cells with the kit's junction areas and estimated wire loads), made by `signoff run signoff/euryldo.toml` on 2026-12-24. Nothing is extracted yet. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C), ff_hot (1.95 V, 85 C), with passives high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| undershoot, 0 to 20 mA in 500 ns (mV) | at most 150 | 398 | 366 | 429 | 412 | pending |
| settling to 14 mV (us) | at most 2 | 0.63 | 0.64 | 0.74 | 0.58 | met |
| phase margin, worst of 0, 1, 20 mA (deg) | at least 45 | 5.9 | 11.1 | 4.7 | 3.3 | pending |
| Vout, mismatch, 1.7 V, 20 mA (V) | 1.358 to 1.442 | 1.385 to 1.412 | 1.340 to 1.381 | 1.386 to 1.412 | 1.391 to 1.417 | pending |
| Vout, mismatch, 1.95 V, 0 mA (V) | 1.358 to 1.442 | 1.390 to 1.418 | 1.383 to 1.412 | 1.391 to 1.419 | 1.398 to 1.426 | met |
| PSRR at 10 kHz, 20 mA (dB) | at least 40 | 44.8 | -2.9 | 43.2 | 46.5 | pending |
| quiescent current, no load (uA) | at most 50 | 25.4 | | | | met |
| function at tt (mV from 1.4 V) | at most 42 | 7.2 | | | | met |
| function at every corner (mV) | at most 42 | 7.2 | 35.6 | 8.0 | 15.3 | met |
| start-up, 10 us ramp, 0 and 20 mA (us) | at most 50 | 9.8 | 13.8 | 10.1 | 11.6 | met |
| start-up with VIN up, reference held dead (us) | at most 50 | 5.4 | 9.0 | 6.3 | 5.4 | met |
| follower overshoot, 0 and 20 mA (%) | at most 20 | 11.4 | 9.3 | 10.3 | 11.3 | met |
| model against transistors (%) | at most 15 | | | | | not built |
| stretch: undershoot (mV) | at most 100 | 398 | 366 | 429 | 412 | missed |
| stretch: PSRR at 1 MHz (dB) | at least 10 | 7.4 | -1.6 | 6.3 | 8.2 | missed |

The mismatch rows give the range over 30 fixed-seed samples. The phase margin is the lower of two breaks, at FB and at the pass gate; at FB alone it is 73 to 106 degrees. At ss_cold with 20 mA the regulator is at the edge of dropout (1.364 V nominal), which is why the ss_cold PSRR and the 1.7 V mismatch row fail there. `signoff/pending` gives the reason for each open row.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.7 to 1.95 V | also the n-well of every PMOS but the input pair and the follower |
| VSS | ground | 0 V | substrate |
| VREF | input | 0.6 V | drives MOS gates only |
| VOUT | output | 1.4 V, 0 to 20 mA | external load only |

## Blocks

| Cell | Contents | Design current at tt, no load |
|---|---|---|
| `euryldo_bias` | beta-multiplier reference (K = 8, 190 kohm res_high_po) with a start-up branch that works with VIN static | 1.2 uA |
| `euryldo_ea` | lvt PMOS pair in its own well, NMOS mirror loads, push-pull output of ratio 2, C_c = 12 pF (MIM) | 2.5 uA |
| `euryldo_buf` | flipped source follower: lvt PMOS follower in its own well, NMOS shunt mirrored by 4, 1 uA sink at its drain | 3 uA |
| `euryldo_fda` | C_f = 5 pF into a common-gate NMOS idling at 0.5 uA, rest current subtracted before the diode, gain of 10 into OUT | 1.5 uA |
| `euryldo_pass` | 1000 pfet_01v8 fingers of 10 x 0.18 um, two sense fingers of 1/1000 | none |
| `euryldo_div` | seven 143 kohm res_high_po units (ratio 7/3), C_ff = 0.15 pF, 15 uA bleed | 1.4 + 15 uA |

The design currents are sizing targets; the measured total is the quiescent row above. The top cell `spice/euryldo.spice` wires the six leaf cells. The schematics in `xschem/` are typed out by `xschem/make_cells.py`, which holds the sizes and the reason for each; edit it and run `make schematics`.

## Using it

Two commands set up and use a fresh clone:

    make        # netlists from the schematics, then the load step at tt (prints the undershoot)
    make test   # schematic check, measurement tests, and signoff run on each configuration in signoff/

`make review` reruns the design-review cases of `doc/design_review.rst`.

The project needs `signoff`, the sign-off command installed on the machine, besides xschem, ngspice, GNU make, Python 3 and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`; CI accepts it and prints that list. `.ci/run` is the CI script; a whole run in a fresh clone took 29 s on an 8-core machine (2026-12-24), of which the sign-off itself took about 26 s.

## Documents

- `doc/design_review.rst`: the faults found in the plan and the run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix.
