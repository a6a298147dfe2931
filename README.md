# euryldo

euryldo is a capacitor-less low-dropout regulator for a microcontroller's 1.4 V core rail in SKY130 (sky130A). It takes 1.7 to 1.95 V and delivers 0 to 20 mA into a load with 100 pF beside it, with no capacitor of its own on the output. It ports the fast-detector-amplifier (FDA) LDO of "Full on-chip low dropout voltage regulator with an enhanced transient response for low power systems" (Ameziane et al., sections 2.1 to 2.3). A capacitor C_f (C1 in the schematic) senses the output's fall, and the FDA pulls the pass gate and the amplifier's output down while the output falls, and pushes them up while it rises, before the slow loop can follow. The circuit is stable at every corner and load, meets its supply rejection and regulates at the four sign-off corners. With sf transistors at -40 C it does not regulate at light load, where VOUT rises towards VIN. The load-step figures are still open (see the datasheet). The amplifier, the buffer and the FDA are drawn in Magic, and every row is judged with them extracted.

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

`doc/datasheet.md` holds every row at each corner, with the run behind each figure, the main curves and the real-number model's results. In short, from the `signoff run signoff/euryldo.toml` of a clean-clone CI run of 2026-12-25 with the amplifier, the buffer and the FDA extracted: the loop is stable at every corner and load (61.9 deg worst), VOUT stays within 1.378 to 1.419 V over 30 mismatch samples, the PSRR at 10 kHz is at least 42.4 dB, the regulator starts within 31.7 us and draws 43.6 uA at no load. A load brought from 0 to 0.2, 0.5 or 1 mA and held settles within 0.9 mV of 1.4 V at every corner, although its one dip reaches 109 to 260 mV. The 0 to 20 mA step reads 133 to 168 mV of undershoot against 150 (missed at ss_cold by 0.4 mV and at ff_hot). These figures hold for a 500 ns edge. A slower edge dips deeper, because the late hold-off holds the falling half off once its events come more than about 100 ns apart. With a 5 us edge the 0 to 20 mA step dips more than 150 mV at tt and ff_hot (scratch copies of `load_step`, core extracted). Four more rows miss after three or more recorded attempts each (`doc/failures.md`): the release overshoot (141 to 184 mV against 150), the release settling (3.25 to 3.83 us against 2.5), the burst after the first dip at ff_hot (127 mV against 40), and the line step at no load (167 to 178 mV against 150). The model's undershoot agrees with the transistors' within 0.05 to 6.7% at every corner, against a limit of 15%.

## Layout

![The amplifier, the buffer and the FDA, side by side](doc/layout_core.png)

The amplifier, the buffer and the FDA are drawn in Magic, each by a short Tcl script in `layout/` that places the kit's device generators and wires them (`layout/draw.tcl` holds the few drawing helpers they share). `make layout` writes their GDS into `build/layout/`, and `make plots` draws the pictures in `doc/` from it with `layout/plot.py` (the three above, and each block alone in `doc/layout_ea.png`, `doc/layout_buf.png` and `doc/layout_fda.png`). Each block's configuration runs KLayout's DRC deck and Magic's rules (no error), netgen's LVS against the schematic (a match) and a capacitance extraction (the runs named in the datasheet).

| Block | Size (um) | Wiring (fF) | Matching |
|---|---|---|---|
| `euryldo_ea` | 131 x 102 | 1244 | pair in two rows of two-finger units, ABBA over BAAB, with a TAIL dummy at each end, in its own TAIL well; NMOS loads and mirrors interdigitated in one row (O A B C P P C B A O) with dummies, their cascodes beside it (MC8 and MC9 interleaved in one diffusion); PMOS mirror in one row (O C O); C_c as 4 x 4 units of 19 um, bottom plates on CC (VOUT), and C2 as 2 x 2 beside it, bottom plates on VIN; start-up detectors at the right end, each in its own ring |
| `euryldo_buf` | 62 x 22 | 341 | PBIAS sources in one VIN well (M1 x 6, M7, M7, M1 x 6); follower as 40 fingers in a well on GATE; level shift in a well on Y; shunt beside the GATE strap; damping resistor as one bar; start-up hold (M8 to M10) above the sink with C1 drawn over it |
| `euryldo_fda` | 104 x 99 | 992 | Mo x 8, Mpr x 4, Mo x 8; NBIAS units in one diffusion (Mcs, Msub, Mbs, Msub, Mhd) so Mbs shares the centroid of Msub; Mk x 11, Mbf x 4, Mk x 11 on the FD strap; clamp Mc x 20, Mcr x 4, Mc x 20 with the replica in its own well between the two GATE wells; sinks and the N1 cascodes with their tops level so N1 is one short bar; Mon x 2, Mnr, Mon x 2; release sink (Mrd and Msink x 10 in one diffusion) above C2; C1, Cf and C2 on one VOUT plate, Cb on VIN, Cbf and Cbn on VSS; late hold-off with Mip, Mhs and Mkp in a well of their own right of row B, Min under Mip, Mko and Mkd right of Mcp, and Chs as two 10 x 5 units right of Chr |

Of the amplifier's 1244 fF of wiring, 554 fF lie from CC to OUT beside C_c's MIM units, about 5% of C_c, and 138 fF from VIN to A beside C2's. A single 19 um unit extracted alone shows 32 fF of such coupling, so it comes from how the kit's extraction treats a MIM unit rather than from the wiring. It is kept, which errs towards a slower loop. The FDA's resistors are drawn as the generator's straight segments (Rb as 2 x 12.5 um, Rn as 4 x 15 um, Rf as one of 6 um). The kit's model adds an end resistance to each segment, so the extraction simulates a few percent more than the schematic's single bar, which the LVS does not compare.

The pass array, the divider and the bias are not drawn. One planted layout fault (`tests/faults/ea_pair_drain_open.patch`, in the amplifier's configuration) leaves one pair unit's drain open, and the LVS refuses it.

Two planted circuit faults sit in `signoff/euryldo.toml`. `tests/faults/cf_open.patch` leaves C1 (the paper's C_f) off SP in the FDA's schematic and layout alike, and `tests/faults/sensea_open.patch` wires the sense finger's drain onto VOUT, so the amplifier's tail no longer grows with the load. The second is caught by the PSRR at 10 kHz (21.6 to 24.5 dB with the fault) and by the model's Gm at 20 mA (17 to 19 uS). The first is caught by the in-circuit FDA gate current, which falls to under 0.08 uA. It is also aimed at the undershoot (281 to 380 mV with the fault), but that row already misses without it, so that entry stays listed as a miss in `signoff/pending`. The specification asks for no logic, so there is no logic fault.

## Blocks

| Cell | Contents | Design current at tt, no load |
|---|---|---|
| `euryldo_bias` | beta-multiplier reference (K = 8, res_high_po) with a start-up branch that works with VIN static | 1.2 uA |
| `euryldo_ea` | lvt PMOS pair in its own well, NMOS mirror loads (W/L = 32, L = 2) with lvt cascodes on the output mirrors, push-pull output of ratio 2, C_c = 12 pF (MIM), C2 = 3 pF from VIN into the pull-up mirror; detectors that hold OUT at VIN while the bias is dead or VREF is under about 0.3 V | 2.5 uA |
| `euryldo_buf` | flipped source follower: lvt PMOS follower in its own well at 4 uA, a PMOS level shift that lifts the NMOS shunt's gate above the follower's drain, a 55 kohm damping resistor; an lvt pull-up that holds the gate at VIN while the bias is dead | 7 uA |
| `euryldo_fda` | falling half: a slow droop sense (C1 = 2 pF onto 16 PMOS units at 8 uA, biased through 28 kohm from a replica that Cb holds to VIN) starts an event, and a fast slope sense (Cf = 1 pF onto about 7 kohm) ends it through a kill of about 18 uA on the cascoded node N1; N1 drives three sink units into the gate through an lvt clamp at the Vsg of an array finger replica at 1.5 uA, and one weak sink into OUT; rising half: C2 = 0.7 pF onto a biased NMOS at 2 uA, 1 uA threshold, into OUT and the gate, and a release sink from VOUT ten times a diode on its mirror; each half holds the other off after it fires (about 170 ns after a falling event, 50 ns after a rising one), and once the falling half has been quiet for about 100 ns it holds itself off for about 0.4 us (97 and 388 ns on a 0 to 0.5 mA step at tt, schematic) | 16 uA |
| `euryldo_pass` | 600 pfet_01v8 fingers of 10 x 0.18 um, a 3 pF Miller capacitor from the gate to VOUT, one sense finger of 1/1500 for the amplifier's tail | none |
| `euryldo_div` | seven res_high_po units of L = 143 um (ratio 7/3), C_ff = 0.15 pF, 15 uA bleed | 1.3 + 15 uA |

The design currents are sizing targets; the measured total is the quiescent row above. The top cell `spice/euryldo.spice` wires the six leaf cells. Each leaf is a drawn xschem schematic in `xschem/`, with the reason for each unusual size beside its device; the schematic is the source, and `make` netlists it.

The circuit departs from the plan in these places, each with its runs in `doc/failures.md`:

- No sense finger feeds the buffer, because a load-proportional share in the shunt made its loop unstable at 20 mA, so the buffer's gate node is 6 to 9 kohm rather than 500 and 150 ohm. A 3 pF Miller capacitor across the array couples VOUT to the gate with no delay instead. Without it the gate break at 20 mA still gives 59 deg at tt, but the 0 to 20 mA step at tt loses regulation (`make review`).
- The FDA's senses are not the plan's 1 kohm common gate. Each sense couples its own capacitor onto the gate of a biased transistor, and the droop senses' PMOS is referred to VIN. A 4 uA common gate (8.7 kohm) delayed the FDA by about 20 ns, and a regulated one rang.
- N1 rests near VSS (0.02 to 0.05 V) behind its cascodes, 0.5 to 0.7 V below the onset of one sink unit, rather than a quarter volt below it at a replica's level. The cascodes keep N1 small enough that it reaches the sinks' threshold a few ns into an event, and nothing rests on the sinks.
- The hold-offs last about 170 ns after a falling event and about 50 ns after a rising one, against about 100 ns each in the plan.
- The falling half also holds itself off for about 0.4 us once it has been quiet for about 100 ns. The plan has no such hold. Without it a light load step (0.2 to 2 mA) set off a lasting relaxation cycle or a long burst (`light_step` and scratch copies of it, schematic and core extracted, `doc/failures.md`), because an event lifts the array several times over such a load and the falling half then fires again each time the gate recovers. It also deepens the dip of light steps and of slow load edges.
- The release sink is ten times a diode on the rising half's mirror, not sized for 20 mA over 100 ns. On a release the array runs ahead of the load by only about 20 pC, so a larger sink only flattens the rise that the rising half needs to fire.

## Using it

Two commands set up and use a fresh clone:

    make        # netlists and layouts, then the load step at tt (prints the undershoot)
    make test   # measurement tests, then signoff run on each configuration in signoff/

`make review` reruns the design-review cases of `doc/design_review.rst`. `make model-test` runs the model's testbench in Icarus and Verilator (CI runs it too), `make records` the model's long records, `make crossings` the short benches at three corner crossings, and `make curves` the datasheet's curves (it installs matplotlib into `build/venv` from PyPI).

The project needs `signoff`, the sign-off command installed on the machine, besides xschem, ngspice, Magic, Icarus Verilog, Verilator, GNU make, Python 3 with NumPy and the sky130A kit under `$PDK_ROOT` (`make plots` also needs a Python with the klayout module, `$PYTHON_EXE`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`; CI accepts it and prints that list. `.ci/run` is the CI script; a whole run in a fresh clone with an empty HOME took 3664 s on an 8-core machine (2026-12-25), most of it the sign-off of the whole regulator with the core extracted and its four planted faults (the model bench alone takes about 5.5 min a corner).

## Documents

- `doc/datasheet.md`: pins, operating range, results at every corner, curves, and the real-number model.
- `doc/crossings.md`: the short benches at the corner crossings that CI leaves out.
- `doc/design_review.rst`: the faults found in the plan and in the first circuit, and the run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix, and the attempts behind every open row.
