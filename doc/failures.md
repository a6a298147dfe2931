# Design failures

Failures met while sizing the first whole circuit, with cause and fix. The
figures come from ngspice sizing runs on the schematic that were not kept,
unless a line names a bench.

## Reference held on by its start-up at ff

One W=0.42 L=8 pull-up carried 2 uA at ff, as much as the sink that should
switch the start-up off, so the branch stayed on and the reference ran at
2 uA a branch instead of 0.5. Four such devices now sit in series, and the sink
is four units.

## Long PMOS refused by the ss model

A W=0.42 L=20 pfet_01v8 stopped ngspice at ss with "Pclm is not positive". Long
devices are now L=8 at most, in series where more length is needed.

## Error amplifier latched by its own tail

With a W/L=1 pull-up, the output stage could source only 35 uA, while SENSEA
could raise the tail to 166 uA with the pass gate low. The operating point then
held the gate at 0.6 V and VOUT at 1.78 V with FB above VREF. The pull-up is now
W/L=10, so it wins at any tail current.

## FDA offset at no load

The first FDA balanced a 5 uA output leg against a PMOS copy of the bias. The
two legs differed by 0.2 to 0.4 uA at tt and 1 uA at ss_hot, which the amplifier can
only cancel with 30 to 100 mV at VOUT at no load. A low-pass copy of the idle
took that current from the diode it filtered and shifted VOUT by 160 mV for
20 us after start-up. The rest current is now subtracted before the diode, so
the output leg carries nothing at rest.

## FDA input stuck after start-up

The supply ramp coupled the common-gate source S up through C_f, and only its
0.5 uA sink brought it back, which held the gate high for 10 us. A 200 kohm
resistor now ties S to the replica node.

## FDA without headroom at ss_cold

The PMOS diode needs 1.15 V at ss_cold, and S sat at an NMOS diode's 0.5 V,
which left the common-gate device in triode. S now rests at 0.2 V, set by a
400 kohm resistor under the replica.

## Follower leakage at ff_hot

An lvt follower of W=200 L=0.35 leaked 5 uA at -0.1 V of gate drive, which
turned the shunt on and held the pass gate 0.2 V under VIN; VOUT rose to 1.93 V
at no load. The follower is now L=0.5, and a 1 uA sink at its drain absorbs what
is left.

## Pass gate floor at ss_cold

The plan sized the array for 20 mA at a 0.70 V gate, but at ss_cold a 2 mm
array gives 1.6 mA there with 0.3 V across. The follower cannot go much under
0.6 V, so the array is 10 mm and both follower devices are lvt. The `function`
bench now gives 1.364 V at 20 mA at ss_cold; the mismatch samples there still
fall to 1.340 V (pending).

## Operating point in a false state at ff_hot

The AC benches found a DC solution at ff_hot with VOUT at 1.95 V. A transient
started from it returned to 1.415 V, so it is no latch, but the AC figures were
meaningless. The benches now set the gate's starting guess, and they print no
margin or PSRR when VOUT is more than 60 mV from 1.4 V.

# Second circuit: the fast path on the gate and the flipped follower

The runs below were made with `signoff sim` on scratch copies of the
schematic netlists while sizing the second circuit; those decks were not
kept. Figures are at tt unless a corner is named. The figures of the circuit
as it now stands come from `signoff run signoff/euryldo.toml` (README).

## Gate floor at ss_cold

With a 4 mm array the gate needs 0.54 V at ss_cold and 20 mA. The amplifier's
output then sat at 0.125 V with its W/L = 8 pull-down in triode, so the loop
gain collapsed and PSRR at 10 kHz was 17.3 dB there. The pull-down and its
mirror are now W = 64, L = 2 (W/L = 32, with the length kept for gain), the
level shift under the shunt is wider and the array is 6 mm, which puts the
gate at 0.58 V and OUT at 0.18 V. PSRR at ss_cold is still short, see below.

## Shunt gate too low for the follower

An NMOS shunt needs 0.6 to 0.75 V of gate at ss_cold once it carries a share
of the load, and in a plain flipped follower that is the follower's drain, so
the gate could not go below about 0.8 V. A PMOS source follower now lifts the
shunt's gate about 0.35 V above the follower's drain.

## Damping capacitor that could not slew

A 1 kohm and 7.2 pF series damping network at the follower's drain gave 57
to 68 deg at every load, but in a load release the 4 uA sink had to discharge
that capacitor before the shunt let go of the gate, and VOUT went to VIN. The
network is now a 55 kohm resistor alone.

## Sense share of the load into the gate

A sense finger of 1 to 5 % of the array feeding the gate gave the shunt a
current, and a loop gain, that grew with load. With the resistor alone the
margin at 20 mA fell to between -51 and +41 deg, and a share fed to the level
shift latched the gate low (positive feedback through the shunt). The sense
finger into the buffer was removed. The buffer's bias no longer follows the
load, and its gate-node resistance is 6.4 to 9.0 kohm at 100 kHz (the
`buffer_step` run), far above the 500 and 150 ohm of the plan. A 3 pF
Miller capacitor across the array now couples VOUT to the gate with no
delay. With the 4 mm array of that time the gate break at 20 mA gave
-48 deg without it. In the present circuit `make review` gives 55 deg at tt
and 20 mA without it (62 deg with it), but the 0 to 20 mA step at tt then
loses regulation and VOUT ends at 1.57 V, so the load step depends on this
capacitor.

## FDA sense node that rang

A regulated common gate whose booster was loaded by a current source had an
input of 0.3 kohm at 100 kHz that rose as an inductance to 14 kohm at 30 MHz.
With C_f it resonated near the 20 mA crossover, the gate-break margin fell
from 65 to -82 deg, and the load step oscillated. A plain common gate with a
4 uA rest current replaced it, and later a voltage-mode sense (below).

## FDA turned on by mismatch

With the droop threshold set 1 uA above the 4 uA rest current, mismatch
sample 27 at 1.95 V and no load held the FDA's sinks on, and VOUT went to VIN
at ss_cold and ff_hot. The rest current and the threshold came from
multiplied units, which ngspice gives one mismatch draw each. Every unit
that sets a rest current or a threshold is now a separate instance, and the
droop half's threshold is 2 uA on a 4 uA rest. The rising half's first
threshold of 0.5 uA on a 2 uA rest failed the same way (1.362 V at ss_cold)
and is now 1 uA.

## Output held by the supply ramp with VREF at 0 V

With VREF held at 0 V the output still rose to 0.77 V (tt) and 1.06 V
(ff_hot) while VIN ramped. Below about 1.1 V of VIN the reference is not yet
running, so nothing drives the gate and nothing loads VOUT. The gate floats
on its capacitances, about 0.33 V under VIN at ff_hot when VIN is 0.78 V,
and the array then passes 23 uA into 100 pF (a run with the device currents
saved; the follower carried 0.09 uA and the shunt 7 nA, so neither pulls
the gate down). Removing the damping resistor's path, the Miller capacitor
or the FDA's sinks one at a time left the peak within 3 mV. At ff_hot the
follower's leakage at -0.13 V of gate drive also holds the gate 0.2 V under
VIN once the amplifier's output is at its top, and VOUT rests near 0.55 V.
The start-up detectors of the third circuit closed it ("Output held up while
the reference is dead" below).

## FDA halves that ran into each other

A voltage-mode droop sense (C_f onto the gate of a PMOS held just above its
replica's current through 8 to 220 kohm) gave 163 to 180 mV at tt with a
large C_f, but its exponential gain and the rising half's small dead zone
closed a loop through the pass device at 20 mA. VOUT then swung between
the two halves at 1 to 2 MHz and never settled. Both halves now use such a
sense, each with a capacitor that holds its bias still, a dead zone that
mismatch cannot close, and a coupling weak enough that no such loop forms
at any corner. A droop sense with too long a time constant (8 mV of
threshold over 134 ns, 0.06 V/us) also fired while VOUT fell back after a
release and held it high; 28 kohm and a 2 uA threshold put it near
0.25 V/us.

# The drawn core

## FDA slower once drawn

With the FDA extracted, the load step at tt lost 10.6 mV (184.6 to
195.1 mV with only the FDA drawn) and the droop half reached 50 uA 2 ns
later. Runs of the extracted netlist with groups of its capacitors taken
out put nearly all of it on N1, which carries about 24 fF once drawn. About
11 fF of that is the gate heads and straps of the 49 short fingers of Mn1
to Mn3, where the generator puts a gate contact on every finger, so
shortening the wires saved only 1.6 fF. Fewer, wider fingers would cut it,
but they change the devices that the schematic simulates, so that is left
to the undershoot row's next attempt.

## Ringing after the FDA fires

Saving VOUT, the gate, OUT, N1 and SP in a scratch copy of the load step
showed that the first droop is over 31 ns into the 0 to 20 mA step, while
the load has reached only 1.2 mA, because nothing moves the gate before
the FDA fires. After it fires, the two halves of the FDA pass VOUT back and
forth between about 1.22 and 1.52 V at some 30 MHz for 150 ns before the
loop takes over. On the schematic the first dip is the deepest. With the
whole core extracted a later dip, 66 ns in, is 16 mV deeper, so the
undershoot at tt reads 202 mV against 185. It is not mended here.

## FDA bench off its operating point

`fda_step` meant to hold the array at its 16 uA of bleed and divider with a
servo on the follower's input, but the servo's sign was wrong and its 1 s
filter froze the level of the operating point at the start of the supply
ramp. There VOUT sat above the dead supply and drove current back into the
array, so the servo held the input at the rail, the gate at 1.75 V and the
array off. The bench now starts from a static supply, where the servo acts
in the operating point, and the gate sits at 1.31 V at tt as in the whole
regulator. The FDA's gate current at 4 V/us read 325 uA at tt before and
246 uA now (schematic). `buffer_step`'s second servo also had too little gain
and left the array 6% above 1 mA at ff_hot; it has the gain of the first.

## Rows missed after three attempts

Each attempt is a change that was simulated whole. The row stays on the
pending list with its figure from `signoff run signoff/euryldo.toml`.

`undershoot` (limit 150 mV):

1. FDA with a regulated common gate (booster on a current source), 1.5 pF
   C_f, 24 times into the gate only: 460 mV, and the load step oscillated
   (the sense node rang, see above).
2. Plain common gate at 4 uA, C_f of 4 pF, sinks of 24 times into both the
   gate and OUT: 180 mV at tt, but it latched in mismatch with a 1 uA
   threshold in single-draw units. With separate units and larger copy
   devices it gives 181 to 239 mV over the corners. The common gate's
   8.7 kohm with C_f delays the FDA by about 20 ns. Sweeps of C_f (1 to
   4 pF), of the common-gate current (2 to 8 uA) and of the sink ratios gave
   174 to 263 mV.
3. Regulated common gate with its booster loaded by 11 to 110 kohm: 133 to
   148 mV at tt, but after the step the FDA fired in a relaxation cycle and
   held VOUT at 1.66 V; with the later buffer it settled at tt (194 mV) but
   oscillated at ff_hot, so it was not kept.
4. Voltage-mode droop sense with a strong coupling (4 pF, up to 220 kohm):
   163 to 180 mV at tt, but it oscillated against the rising half (see
   above).
5. Voltage-mode droop sense with 2 pF, 28 kohm to a bias held by 4 pF, and a
   2 uA threshold on a 4 uA rest: 172 to 205 mV over the corners (kept).
   Wider sense devices with 4 pF and 13 kohm gave 166 mV at tt but 214 mV
   at ss_cold.

`release_overshoot` (limit 150 mV):

1. FDA's rising half into OUT only (8 and 24 times): 393 mV. The gate could
   rise only as fast as the buffer's 6 uA pull-up allowed.
2. Damping capacitor removed as above: 387 mV.
3. Rising half also into the gate (24 times), sensed through S: 291 to
   336 mV over the corners.
4. Rising half with its own 0.5 pF sense capacitor onto a biased NMOS: 169
   to 221 mV over the corners (kept).

`psrr_10k` at ss_cold (limit 40 dB):

1. 4 mm array: 17.3 dB (OUT at 0.125 V).
2. Amplifier pull-down W = 32, L = 1, wider level shift and follower:
   26.7 dB.
3. 6 mm array: 32.2 dB; with the pull-down at W = 64, L = 2 it gives
   33.7 dB (kept). An 8 mm array gave 34.2 dB at ss_cold but 41.8 dB at tt,
   and a follower of W = 800 at 2 uA gave 37.0 dB but raised VOUT at ff_hot
   with no load to 1.424 V and left 6 mV of the mismatch window, so neither
   was kept. The array is in triode there (0.3 V across at 20 mA), so the
   supply reaches VOUT through its output conductance.

`startup_vref_low` (limit 0.2 V):

1. The cause was found (above); 0.77 V at tt and 1.06 V at ff_hot (kept).
2. A start-up clamp in the buffer that pulls the gate to VIN while a weak
   detector sees NBIAS dead: no change (1.02 V at ff_hot), because the
   detector acts only from about 1 V of VIN.
3. Follower at L = 0.5 to cut its leakage: 1.01 V at ff_hot, and PSRR at
   ss_cold fell to 12.6 dB. A damping resistor switched off while NBIAS is
   dead gave 1.23 V at tt. Neither was kept.

# The real-number model

## Rising half on at rest

The first fit let the rising half's threshold go negative, which gave the
model 3.6 uA of FDA current into the gate and the amplifier output with VOUT
at rest. That outweighed the amplifier's 2.2 uA of slew current at no load, so
the model settled at 0.69 V at tt. Every FDA parameter is now fitted as a
positive number, so both halves are off at rest.

## Sag after the first droop

With the FDA fitted on a plain droop and a linear law, the model matched the
first dip of the transistors within 2 mV at tt and ss_cold, but then sagged
for 100 ns and read 230 mV at ss_cold against 181 mV (`model` at ss_cold, core
extracted). Printing the model's nodes beside the transistors' VOUT, gate and
OUT showed both gates near 0.67 V after 100 ns, while the transistors' VOUT had
been lifted to 1.5 V by a stronger first pull. The cause was the FDA's share
into the amplifier output. The bench had measured it as 0.39 over the whole
droop, but that average holds the part where its OUT node is pulled to ground
and the output device leaves saturation. Above 0.3 V on OUT the share is about
0.8, and the rising half's is about 0.3. The model now has a share for each
half and a knee below which the falling half's share drops, and the FDA is
also fitted on a replay of the transistors' own load step. The same corner
then reads 185 mV against 181 mV.

## A fit that matched the wrong dip

The first fit of the new FDA (slow sense, kill and clamp) agreed within 1% at
tt, but only because a dip about 360 ns into the edge happened to match the
transistors' depth. Its fitted values made no physical sense (a 260 ns slow
lag, a kill at 0.05 V/us, a clamp slope factor under 1), and at ff_hot it was
144% off. A single lag, with or without a hard kill, could not match both the
fast and the slow droop rigs, and without N1 as a state that integrates Mo
against Mk and Msub the model fired about 10 ns early. The model now carries
N1, a clamp fitted on its own deck (VOUT falling at 3 V/us to hold N1 high,
then slow and fast gate sweeps), and the hold-offs measured on the rigs. It
agrees within 0.2 to 10.2% on the schematic (`signoff sim ... model
--schematic`, four corners) and 0.5% at tt with the core extracted.

## Late hold-off rigs that timed the wrong end

The model's late hold-off was first fitted from two FDA rigs driven along
staircases of 60 mV falls, one with growing gaps and one with probes after a
single event, timed from the end of each fall. In the sign-off run the fit
failed at ss_hot, because a 60 mV fall from rest barely fired the falling
half there. With a deeper first fall (90 to 120 mV) the falling half then
stayed on for up to 400 ns after VOUT stopped (the slow sense was still low),
and the later falls merged into that event, so the rigs gave starts of 10 to
24 ns against about 100 ns seen on the nodes. Fix: the start and length are
set from the schematic instead, like the FDA's other time constants (97 and
388 ns from a 0 to 0.5 mA step at tt, with HB and KS saved), and the rigs
were taken out.

# Supply rejection and the dead reference

The runs below are `signoff sim` runs on the schematic netlists, because the
amplifier and the buffer no longer match their drawn layouts. Where a line says
"FDA extracted", a scratch configuration simulated the FDA's layout with the
other blocks as schematics. The circuit kept at the end has cascoded output
mirrors and a 3 pF supply feed-forward in the amplifier, and a start-up hold in
the amplifier and the buffer that keeps the array off while the bias or the
reference is dead.

## What the supply paths are

`review/psrr_paths.sp` (`make review`) wires the core with one supply pin for
each block, puts 1 V of ripple on one pin at a time at 10 kHz and 20 mA, and
then on all of them together. On the first circuit it reproduced the plan's
table to the third digit (33.7 dB at ss_cold, 43.3 dB at tt).

Every path but the FDA's reaches VOUT the same way. To keep the array's
current while its source moves, the loop must move the gate, so OUT must move
by the ripple, and the amplifier has to supply the current that OUT's own load
draws for that swing. That load is C1 (12 pF to VOUT, 0.75 uS at 10 kHz) and
the output mirrors' conductance. VOUT then moves by that current over beta Gm
(about 120 uS at 20 mA). At tt the pull-down M8 and M9 held 2.5 uS to VSS, and
M7, whose drain follows VIN through the diode M10, fed back 2.6 uS from VIN, so
the amplifier's path cancelled the array's. At ss_cold OUT sits at 0.18 V, the
pull-down's conductance there nearly doubles (4.7 uS, against 1.4 uS for M7 at
1.1 V), and the cancellation failed. The buffer's and the bias's paths are the
PBIAS sources in the buffer seen from two pins, and they cancel each other on
the chip.

So the gate was made to follow VIN in two steps. Cascodes on M7, M8 and M9 take
OUT's conductance to VSS, and with it M7's feed from VIN, from about 3 to 5 uS
down to about 1 uS at ss_cold and less elsewhere. C2 (3 pF from VIN into A)
is mirrored twice into OUT, so the ripple itself supplies part of C1's current.
Note that a ripple on the array's own pin can only reach the gate through the
loop, so the array's path on its own stays near the loop gain at 10 kHz (about
0.008 in quadrature). The feed-forward shows up as a path of the amplifier's
pin that cancels it.

VOUT per volt of ripple on one pin, final circuit, 20 mA, 10 kHz, schematic
(`make review`, run `psrr_paths`):

| Path | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pass array | +0.0038 +0.0072j (41.7 dB) | +0.0082 +0.0081j (38.8 dB) | +0.0052 +0.0089j (39.7 dB) | +0.0053 +0.0069j (41.2 dB) |
| amplifier | -0.0034 -0.0028j (47.1 dB) | -0.0031 -0.0031j (47.2 dB) | -0.0046 -0.0034j (44.8 dB) | -0.0045 -0.0027j (45.7 dB) |
| buffer | -0.0018 -0.0034j (48.2 dB) | -0.0033 -0.0033j (46.7 dB) | -0.0024 -0.0041j (46.4 dB) | -0.0023 -0.0029j (48.5 dB) |
| bias | +0.0017 +0.0034j (48.5 dB) | +0.0033 +0.0032j (46.8 dB) | +0.0023 +0.0041j (46.7 dB) | +0.0027 +0.0028j (48.1 dB) |
| FDA | under 0.0001 (90 dB) | under 0.0001 (92 dB) | 0.0001 (78 dB) | 0.0012 (59 dB) |
| all (row) | 47.2 dB | 43.0 dB | 45.3 dB | 47.5 dB |

The `psrr` bench gives the same 47.2, 43.0, 45.3 and 47.5 dB, and 43.0 dB at
ss_cold with the FDA extracted. At 1 MHz it reads 6.1 to 8.0 dB, against 3.9
to 5.3 dB before. Only the array's own path is still under 40 dB (ss_cold and
ss_hot), for the reason above.

## Cascodes without headroom at ss_cold

With the cascode gates on NBIAS, OUT at 0.18 V leaves the mirror and its
cascode about 0.09 V each at ss_cold, and both sit at the edge of saturation.
A sweep of an ideal cascode bias gave 34.8, 39.9, 38.0 and 31.6 dB at 0.60,
0.65, 0.70 and 0.75 V, so a fixed bias works only in a narrow window. Cascodes
that take their gates from their own mirror gates (A for M7, B for M8 and M9)
track the mirror's current and corner, and W = 80 um puts the mirror drains near
0.1 V. They are kept.

## Feed-forward capacitor that held the amplifier

With 6.5 pF in C2 the row read 45.8 dB at ss_cold and 58 to 61 dB elsewhere,
but A then took several microseconds to recover from a large swing. A 1 us
supply ramp lifts OUT through C2 and turns the array off, and the amplifier's
2 uA then needs about 15 us to bring VOUT back at ss_cold. `load_step` saw its
level before the step 10 mV high there, and the release settling at tt grew
from 3.2 to 4.9 us. With 3 pF both are back to the first circuit's figures and
the row keeps 3 dB of margin.

## Output held up while the reference is dead

Two causes were found with the inner nodes saved. While the bias is dead
(VIN under about 1.1 V) the gate floats, as noted above, and also the
follower, whose input OUT lags the gate, pulls the gate down through R1. Once
the bias runs, the ff_hot end state is not the follower's leakage. With REF at
0 V the REF-side device of the pair is a switch from TAIL onto A, so the loop
still regulates FB to about V(A) minus the lvt Vsg, which is 0.24 V at ff_hot
(VOUT 0.56 V) and 0.06 V at tt. A follower at L = 0.5 lifted the gate 0.14 V
but only brought VOUT from 0.56 to 0.43 V.

The kept circuit has two detectors, one in each block that acts. In the buffer,
M9 pulls K to NBIAS while PBIAS sits at VIN, and the lvt M10 then holds the
gate at VIN. In the amplifier, KE does the same, and KR rises while REF is under
about 0.3 V or while the bias is dead. A high KR pulls OUT to VIN through M20
and discharges VOUT through M21. Nothing in them draws current at rest (the
quiescent run reads 34.9 uA at tt against 35.1 uA). The normal start-up, where
REF ramps with VIN, is held until REF passes the detector, so `startup` now
reads 10.7 to 29.9 us over the corners and loads, against 9.6 to 14.4 us for
the first circuit at tt, ss_cold and ff_hot (limit 50 us).

`startup_vref_low`, highest VOUT (V), schematic:

| Circuit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| first circuit, no load | 0.77 | 0.42 | 0.84 | 1.06 |
| kept, no load | 0.078 | 0.062 | 0.101 | 0.090 |
| kept, 20 mA | 0.001 | 0.001 | 0.001 | 0.001 |

## Attempts on the two rows

Each attempt was run on `startup_vref_low` at every corner, or on
`psrr_paths` at every corner, with the other benches named.

1. Cascodes with gates on NBIAS: 38.0, 43.0, 41.3 and 43.4 dB (ss_cold, tt,
   ss_hot, ff_hot).
2. As 1 with 6.5 pF in C2: 41.9, 56.7, 54.4 and 56.5 dB. `line_step` at tt
   and no load fell from 182 to 165 mV.
3. Buffer hold of the gate (lvt, 2 um) and OUT (1 um), and a REF detector that
   grounds B: 0.61, 0.23, 0.66 and 0.95 V (tt, ss_cold, ss_hot, ff_hot). The
   hold lost to the follower pulling the gate down through R1.
4. Stronger holds (10 um and 4 um lvt): 0.25, 0.21, 0.26 and 0.77 V. At ff_hot
   the end state stayed at 0.31 V (the pair, above).
5. As 4 with B shorted to NBIAS while the bias is dead, a VOUT discharge and a
   capacitor holding K low: VOUT went to VIN at ff_hot, because the short fed
   B's current into NBIAS and upset the reference.
6. A switch under R1 while the bias is dead: 1.21, 1.32, 1.16 and 1.11 V. X
   floated up to the gate, and when the bias started the shunt pulled the gate
   down.
7. Amplifier detectors KE and KR, OUT held and VOUT discharged while either is
   high: 0.07, 0.05, 0.09 and 0.09 V, but OUT was then held also at every
   start with REF at 0.6 V, `startup_held` at tt grew from 4.9 to 19.6 us, and
   `load_step` began its step 12 mV high.
8. OUT held only through KR, so a live REF releases it, self-biased cascodes
   and 6.5 pF: both rows met (45.8 dB worst), but see the feed-forward failure
   above. With 3 pF this is the kept circuit.

## Rows of the kept circuit

Schematic runs of the benches in `benches/` on the worktree netlists. The last
column is the first circuit run the same way, at tt, ss_cold, ss_hot and ff_hot.

| Row | tt | ss_cold | ss_hot | ff_hot | first circuit |
|---|---|---|---|---|---|
| psrr_10k (dB) | 47.2 | 43.0 | 45.3 | 47.5 | 43.3, 33.7, 41.7, 44.1 |
| phase_margin, worst of 0, 1, 20 mA (deg) | 63.1 | 60.6 | 62.6 | 66.4 | 61.6, 59.7, not run, not run |
| small_step (%) | 5.4 | 4.3 | 4.5 | 3.2 | not run |
| buffer_step (%) | 0.05 | 0.07 | 0.04 | 0.05 | not run |
| function (mV) | 1.2 | 1.5 | 1.5 | 3.5 | 8.3, 6.8, 8.7, 17.0 |
| startup_held (us) | 5.0 | 10.3 | 3.5 | 2.0 | 4.9, 8.9, not run, 2.0 |
| load_step undershoot (mV) | 184.7 | 171.2 | 204.8 | 186.0 | 185.2, 171.7, 204.7, 186.0 |
| release overshoot (mV) | 197.7 | 173.3 | 222.3 | 222.2 | 195.7, 169.2, 221.1, 220.4 |
| release settling (us) | 3.26 | 3.07 | 3.68 | 3.29 | 3.19, 3.25, 3.68, 3.11 |
| line_step, no load (mV) | 172 | 182 | 176 | 165 | 182, 182, 189, 178 |
| line_step, 20 mA (mV) | 129 | 137 | 127 | 120 | 133, 141, 132, 125 |

With the FDA extracted the step at tt reads 195.2 mV of undershoot and 201.4 mV
of release overshoot, against 195.1 and 198.0 mV for the first circuit run the
same way. The release is 2 to 4 mV higher because the cascodes give the
amplifier more gain at no load. `fda_step` rests at 0.03 uA at ff_hot.

Mismatch, 30 samples a case, schematic: at 1.7 V and 20 mA VOUT stays within
1.3826 to 1.4098 V, and at 1.95 V and no load within 1.3828 to 1.4119 V, at
every corner (ss_cold at 1.7 V and ff_hot at 1.95 V give 1.3826 to 1.4074 V and
1.3866 to 1.4119 V).

`line_step` at no load still misses. During the 500 ns edge the gate follows
VIN better than before, but the FDA's droop sense reads the supply rise as a
droop and pulls the gate down, and afterwards the 16 uA of divider and bleed
are all that bring VOUT back.

# The third fast path: FDA

The falling half now starts an event from the slow droop sense and ends it
from a fast slope sense. The slow sense is as before (C1 of 2 pF onto SP,
28 kohm to a replica held to VIN), with sixteen Mo units at 8 uA and a
replica biased at 2 uA. The fast sense couples VOUT through Cf (1 pF) onto FD,
about 7 kohm from its own NMOS replica, so FD sits about 7 ns times the slope
below its rest while VOUT falls. Mo drives a small node N1 through a PMOS
cascode, against Msub (4 uA, NBIAS) and Mk (gated by FD, about 18 uA at rest since attempt 9) through an
NMOS cascode. N1 therefore rises only while VOUT falls faster than about
1.4 V/us (`fda_step` threshold, 1.37 to 1.49 V/us over the corners), and it
falls again once VOUT stops falling, whatever the depth of SP. N1 drives three
sink units into the gate through a clamp (Mc, lvt in a well on GATE, against
a replica finger at 1.5 uA through Mcr), and one weak sink into OUT. Each half
holds the other off: a falling event discharges HF, which holds N3 high for
about 170 ns after the last firing at tt, and a rising event charges HR, which
holds N1 low. The rising half is unchanged.

The attempts below were simulated whole on scratch copies of the schematic
netlists with `load_step` at tt unless a corner is named. The figures of the
circuit as it now stands come from `signoff sim` on the schematic (listed
after the attempts).

1. A current-mode chain with NMOS senses, the slow and fast senses in parallel
   on N1, and N1 held up by a follower from two stacked replica units: the
   follower held N1 at 0.53 V, the sinks conducted at rest and VOUT sat at
   1.68 V. Without the follower, 291 mV: both senses had to fall about 45 mV
   before N1 moved.
2. Three current stages (N1, a PMOS mirror, a series PMOS gated by the fast
   sense): 317 mV. Each stage started from zero current, and the drive came
   14 ns after the threshold.
3. Mo against a threshold on the fast node, with clamps on both GATE and OUT
   (series PMOS against a replica finger and a follower replica): 229 mV. The
   OUT clamp stopped the FDA during the sag that follows the first dip (VOUT
   at 1.18 V for 150 ns). With OUT unclamped and 24 sink units, VOUT rose
   362 mV after the dip.
4. The cascoded comparator as kept, gate clamp only, hold-offs: 92 mV and no
   burst at tt, but 2.5 us after the release the falling half fired and VOUT
   went to 1.8 V in a relaxation cycle. The NMOS cascode (W = 4) limited the
   kill to 10 uA, and the releases had shifted B and BF by 10 to 17 mV. A
   cascode of W = 20 and a kill of 10 to 14 uA gave 111 to 149 mV with the
   release as before.
5. Corners: with PMOS clamp devices in the VIN well, ss_cold read 188 to
   203 mV, because the clamp and its replica could not stack two body-biased
   PMOS drops under 1.7 V. The lvt clamp devices in wells on their sources
   gave 135 mV there, but 174 mV of burst at ff_hot: the gate capacitance of
   the 40 clamp units dragged VR down 90 mV during the pull, and the replica
   sat near 3 mA there. Capacitors on VR and VC held the clamp but slowed the
   pull (150 to 230 mV over the corners). A series limiter on Mo (to make the
   kill hard) took Mo's gain away in its own drop (162 to 390 mV). A clamp
   ratio near one (precise stop) gave 180 to 230 mV.
6. A VSS-referred NMOS droop sense against a PMOS threshold, to remove the
   supply path: 250 to 360 mV. The sense units of W = 1 to 2 were in moderate
   inversion (about 65 mV for each factor of e in current), and N1 could rise
   only on the threshold current once its node had charged the bottom
   devices' junctions.
7. The release sink from VOUT (an NMOS 95 times a diode on the rising half)
   and the rising half at 48 and 32 units: overshoot 169 mV at tt, but on a
   line step at ss_cold and no load the two halves then drove each other and
   VOUT went to 1.9 V (line_step 661 mV). Both were taken out again.
8. The supply step at ss_cold and 20 mA read 253 mV with a limit cycle: the
   falling half fired as VOUT came back down, and its pull on OUT moved VOUT
   through C_c, which the slope sense read as a new droop. A threshold that
   follows a replica of Mo fed from VSS moved the failure to the down step,
   and an OUT sink gated by the gate sink or clamped against the gate cured
   it but lost the sag (265 mV at ss_cold). Kept: the OUT sink at
   W = 0.42 L = 1, and the droop sense's replica at 2 uA, which halves the
   shift of B while VOUT creeps back; 124 mV there now. With a 10 uA kill
   (rather than 11) the regulator then started from the held reference at
   ss_cold into a relaxation cycle of the two halves (startup_held 60 us);
   11 uA starts in 8.4 us.
9. Over 30 mismatch samples (`signoff sim ... load_step --samples 30`,
   schematic) 5 samples at tt and 11 at ss_cold ended in relaxation cycles,
   and the locked row `vout_mismatch_1v95_0ma` failed at tt (samples 2, 7, 9,
   11 and 28) and at ss_hot. With the waveforms of the stuck samples saved,
   VOUT came back from the release overshoot at the bleed's 0.15 V/us, and in
   a sample whose kill was weak (Mbf and Mk drawn alike, so the kill rested
   at only a few uA over Mo) the falling half fired on that slow return,
   pulled OUT and the gate, and held VOUT near VIN. At ss_cold sample 22 the
   rising half cycled instead, with VOUT near 1.23 V. The previous circuit
   (slow sense alone, a04bfa3) had no stuck sample at ss_cold (undershoot
   152.6 to 324.9 mV). Tried on scratch copies:
   - Mnr at W = 6 cured the rising cycles but gave 245 mV of release
     overshoot at tt.
   - An OUT-level qualifier (an lvt device from OUT onto HR) kept the falling
     half off while OUT was high, but at ff_hot OUT rests only 0.14 V under
     VIN and the FDA never fired (382 mV).
   - Msub at W = 2 (8 uA): 150 mV at tt, 174 mV at ss_cold.
   - Mbf narrower than an Mk unit, so FD rests higher and the kill carries
     more than Mo with margin: W = 0.8 gave 125 mV at tt and 154.7 mV at
     ss_cold but left ss_hot sample 7 stuck; W = 0.7 gave 129.4 and 155.5 mV,
     with sample 7 at ss_cold and 1.95 V cycling; W = 0.6 (kill about 18 uA)
     gave 134.5 mV at tt and 157.3 mV at ss_cold, no stuck sample at tt or
     ss_cold over the 30, the burst within -49.2 to 37.1 mV over them, and
     both mismatch rows met at every corner (1.378 to 1.413 V).
   Kept: Mbf at W = 0.6, and a project row `burst_mismatch` that judges the
   burst over 30 samples at tt and ss_cold.
10. The release sink from VOUT, now ended by the slope and held off by HF.
   With the nodes of a tt release saved, the array follows the load down to
   about 4 mA and runs ahead of it by only 0.1 to 0.27 mA for about 60 ns at
   the end of the edge, about 20 pC in all. A sink of 20 mA for 100 ns would
   take 2 nC, so only the sink's gain and timing matter. The rising half
   fires late (N3 falls about 30.40 us, Mp5 peaks at 54 uA), after about
   100 mV of the rise, and VOUT then falls back at only 75 to 80 mV/us (the
   bleed, less what the array still passes), which sets `release_settle`.
   Overshoot (mV) at tt, ss_cold, ss_hot and ff_hot, schematic, `load_step`:
   - Before: 197.6, 173.6, 222.0, 222.1 (release_settle 3.28 to 3.70 us).
   - Mrm mirrors Mp3 into a diode Mrd, Msink is 40 units (gain 80) from
     VOUT, Mrb (0.5 uA) holds RS low at rest: 200.3, 165.2, 217.5, 232.6
     (3.67 to 4.47 us). The sink flattened VOUT and with it SN, so Mp5 pushed
     less, the gate lagged and VOUT crept to a later peak. Gains of 10 to 80
     gave 185.6 to 200.3 mV at tt.
   - Gain 10 and C2 at 23 x 23, so the rising half fires earlier: 137.9,
     121.5, 160.0, 150.5 (2.07 to 3.14 us). Over 30 mismatch samples, ss_cold
     1.7 V 20 mA sample 22 ended at 0.906 V: the rising half fired again and
     again on the slow rise of the start-up and held the gate. C2 alone did
     it (0.631 V without the sink). On that sample C2 up to 20 x 20 starts,
     21 x 21 gives 1.269 V. Mp5 three times and Mp4 twice without a sink
     gave 199.8 mV and 4.73 us.
   - Gain 10 and C2 at 19 x 19 (kept): 158.3, 140.4, 180.2, 184.8 mV,
     release_settle 3.08 to 3.67 us, the mismatch rows met (1.380 to
     1.413 V), start-up 0.3 to 1.5 us slower, and no sample stuck over 30 at
     tt and ss_cold (overshoot 143.2 to 175.5 mV at tt). RS stays under 43 mV
     after the release and during the step at every corner.
   The rows stay open. A slope-ended sink cannot shorten the tail, and the
   margin of C2 against the start-up stall is one step (19 against 21). A
   faster return at no load in the main loop, or a rising trigger that tells
   a release from a start-up, would be needed.

Figures of the circuit after attempt 8 (Mbf at W = 1, no release sink),
`signoff sim signoff/euryldo.toml` with `--schematic` at each corner. The
final circuit's figures, with the core extracted, are in the datasheet
(`signoff run` of 2026-12-25), and the schematic figures of attempts 9 and 10
are given with them above:

| Row | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| undershoot (mV) | 120.3 | 146.7 | 132.1 | 129.6 | 150 |
| burst (mV) | 6.9 | -46.2 | -10.7 | 120.7 | 40 |
| t_1ma (ns) | 28.5 | 32.2 | 29.9 | 26.8 | |
| settling (us) | 0.58 | 0.63 | 0.65 | 0.78 | 2 |
| release overshoot (mV) | 195.4 | 169.1 | 220.5 | 220.1 | 150 |
| release settle (us) | 3.21 | 3.29 | 3.70 | 3.13 | 2.5 |
| line step at 0 / 20 mA (mV) | 180.6 / 92.8 | 181.2 / 124.5 | 188.0 / 99.3 | 177.8 / 69.2 | 150 |
| phase margin, worst of 0, 1, 20 mA (deg) | 61.3 | 59.3 | 60.7 | 64.7 | 45 |
| small step (%) | 1.05 | under 1.05 | under 1.05 | under 1.05 | 25 |
| fda_rest (uA) | 0.0002 | 0.00001 | 0.0023 | 0.031 | 0.1 |
| FDA gate current at 4 V/us (uA) | 351.9 | 255.5 | 333.1 | 421.1 | 200 |
| N1 at rest, against one sink unit at 0.5 uA (V) | 0.043 / 0.625 | 0.033 / 0.723 | 0.051 / 0.613 | 0.054 / 0.540 | |
| startup_held at 0 mA (us) | 6.7 | 8.4 | 3.3 | 2.3 | 50 |

The regulator draws 43.8 uA at tt with no load (35.1 uA before), of which
the FDA takes 16.0 uA (a scratch copy of `load_step` at no load with a meter
in the FDA's VIN, tt, schematic, Mbf at W = 0.6). Over 30
mismatch samples (`signoff sim ... mismatch --samples 30`, schematic) VOUT
stays within 1.373 to 1.417 V at 1.7 V and 20 mA and 1.380 to 1.426 V at
1.95 V and no load, at ss_cold and ff_hot. The burst over the mismatch samples
is attempt 9. On the 0.2 mA steps at 1 mA (tt, ss_cold, ff_hot, scratch
copies of `small_step` with N1 and N3 saved) N1 stays under 0.1 V and N3
within 0.1 V of its rest, so neither half fires.

Still open, from the waveforms of `load_step` with the FDA's nodes saved
(scratch copies, schematic, tt, ss_cold and ff_hot):
- The burst at ff_hot. The clamp's replica finger is fed from NBIAS, which
  runs about 20% high there, and the 40 clamp gates pull VR down 90 mV during
  the pull, so the gate stops near 1.31 V and the array reaches 3.4 mA at
  34 ns against a load of 1.4 mA. VOUT then rises 110 mV over its idle.
- The clamp cannot suit both ends. At ss_cold the gate stops at the clamp
  with the array near the load (1.6 mA at 39 ns), so the first dip is the
  deepest point (157 mV). A replica current that helps ss_cold makes ff_hot
  worse, and the reverse.
- At ss_cold SP falls 93 mV, and Mo then carries far more than the 18 uA
  of the kill, so N1 stays high for about 100 ns after VOUT stops falling.
  The clamp holds the gate meanwhile, so no burst follows.
- During the rest of the edge the falling half fires again every 30 to 50 ns
  while the load keeps rising, each time for 10 to 20 ns, and VOUT ripples
  15 to 30 mV over its sag until the loop catches up (five firings at tt
  within 250 ns, about twelve at ff_hot). VOUT stays below its idle, and each
  firing follows a new fall faster than 1.4 V/us. At ff_hot the deepest
  point (166 mV) comes 455 ns into the edge, where the clamp keeps the FDA
  from moving the gate further and the amplifier's output slews at about
  1.2 V/us.
- The release rows (attempt 10), and the line step at no load, which is the
  VIN-down step (163 to 175 mV) with the gate not following VIN.
- N1 rests near VSS behind its cascodes rather than at a replica level a
  quarter volt under the sinks' onset. The cascodes keep N1 small enough
  that the remaining swing costs a few ns.

The kill now rests near 18 uA (attempt 9), against the 10 uA that started
into a cycle in attempt 8.

## Second dip during the edge

The final circuit's step at tt (`signoff sim load_step`, core extracted,
2026-12-25, the datasheet's curve) dips to 1.268 V at 29 ns, swings back to
1.404 V at 52 ns, dips again to 1.316 and 1.308 V as the falling half refires,
and then sags to a second minimum of 1.274 V at 302 ns, only 6 mV above the
first. With the FDA's nodes saved (scratch copy, schematic, tt) the falling
half stops refiring after about 250 ns, because VOUT then falls slower than
the 1.4 V/us of the kill. The gate then moves only with the amplifier's
output, which falls just 0.06 V between 259 and 499 ns at tt (1.2 V/us at
ff_hot over its whole edge), while the load still rises at 40 uA/ns.
At ff_hot the same sag is the deepest point of the step (455 ns). It is
counted as a failure although the burst row reads 3 mV at tt. No fix was
tried in this work. A faster pull of OUT during the edge would address it, but
the OUT sink was kept weak on purpose (attempt 8), because pulling OUT hard
also pulls VOUT down through C_c.

## Relaxation cycle at a light load

A load brought from 0 to 0.2 or 0.5 mA in 500 ns and then held left VOUT in
a lasting cycle near 6 MHz at tt and ff_hot, between 1.32 and 1.53 V at tt and
near 1.85 V at ff_hot (`light_step`, core extracted). With the FDA's nodes
saved (scratch copies of `light_step`, schematic, tt at 0.2 mA and ff_hot at
0.5 mA) the first event pulls the gate to the clamp, where the array carries
1.5 to 3 mA, several times the load. VOUT jumps 60 to 160 mV, OUT rides up
with it through C_c, and the follower is cut off, so the gate rises only at
the buffer's pull-up current. Once the array falls below the load, VOUT falls
faster than the kill (0.2 mA alone discharges 100 pF at 2 V/us) and the
falling half fires again, 170 to 260 ns after the last firing and whatever
VOUT's level. Each event also pulls OUT down through Mn3, so the amplifier's
own correction is undone. On the schematic the same cycle ran at tt and
0.2 mA, ff_hot and 0.5 mA and ss_hot and 0.2 mA, and bursts of 9 to 51
firings over 1.8 to 7.4 us followed steps to 0.5 to 2 mA at tt, ss_hot and
ff_hot before they died out.

The refires of a heavy load step come within 70 ns of the last firing, while
HF is still under 0.6 V (the four corners, schematic), and those of a cycle
or a burst came 80 to 290 ns after it. The runs below are scratch copies of
the schematic netlists with `light_step` at 0.2, 0.5, 1 and 2 mA and
`load_step`, at the four corners.

1. A qualifier from OUT (a PMOS from OUT onto HR, gated by the replica bias
   B, tripping within about 60 mV of VIN). The cycle went on at tt and 0.2 mA
   (VOUT 1.71 V) and at ff_hot and 0.5 mA (1.66 V), because OUT rides VOUT
   through C_c and reaches VIN only at ff_hot.
2. Mn3 taken out, to keep the events off the amplifier's output: the cycle
   went on, and the undershoot grew to 219 to 282 mV.
3. A hold-off of the falling half that starts once HF is past an NMOS
   threshold and lasts about 1.4 us, with its kill on N1: no cycle, but the
   kill's drain on N1 cost 1 to 2 mV of undershoot. With the kill on PO, which
   takes Mo's current away instead, the undershoot was unchanged.
4. The same, started at two NMOS thresholds of HF: it held off every refire
   at ff_hot but let refires 180 to 290 ns after the last firing through at
   ss_hot (seven firings at 0.5 mA), so the process moved the border.
5. The hold acting only on the clamp (VC pulled to VIN), so that a late
   event still pulls OUT: ff_hot at 0.5 mA cycled again at 519 mV.
6. A hold that builds up over about 300 ns of firing, whatever the gaps:
   the undershoot at ff_hot grew from 168 to 221 mV, because the refires of
   the heavy step were cut.
7. Kept: the late hold-off of the schematic. An inverter on HF (HB) sets the
   start at about 100 ns after the last firing, with a threshold near half
   the supply. Every event sets HS through a weak PMOS, Mkp passes HS to KS
   once HB is low, Mko takes Mo's current off PO, and Mkd drains HS. On a
   0 to 0.5 mA step (schematic) the hold starts 78 to 125 ns after N1 falls
   and KS stays over Mko's threshold for 379 to 398 ns at the four corners.
   The undershoot moved by under 0.6 mV at every corner, and no light
   step from 0.2 to 2 mA cycles or bursts at tt, ss_hot and ff_hot (one event
   each). At ss_cold, where HF recovers more slowly, steps to 1 and 2 mA
   still fire four or five times within 450 ns, each while VOUT keeps
   falling, and then settle. With the core extracted (clean-clone CI run of
   2026-12-25 at 09b69ad) `light_step` reads 0.39 to 0.88 mV at every
   corner and load, against up to 494 mV before (tt and ff_hot).

Still open: with its later events held off, a light step now shows one
deeper dip where it used to show a burst. The lowest VOUT of a step to 0.5,
1 and 2 mA is 208, 229 and 247 mV under 1.4 V at tt, 220, 254 and 283 mV at
ss_hot and 222, 253 and 282 mV at ff_hot (schematic), against 96 to 182 mV
at the bottom of the old bursts. With the nodes saved (ff_hot, 1 mA) the
event leaves OUT 0.49 V above the gate, 0.36 V past its idle, and VOUT
falls 0.44 V from its peak before the follower conducts again and pulls the
gate down. This dead band of the follower after an event is the cause. No
fix was tried in this work.

## Ring of the rising half through a loaded start

In the mismatch bench the 20 mA load is on from the start, so VOUT sits near
-1 V until the supply is up. With the late hold-off in place, ss_cold sample
23 (1.7 V, 20 mA, core extracted) then climbs from about 0.1 V only slowly,
while VOUT and N3 ring together at about 50 MHz and 100 mV: each small rise
of VOUT fires the rising half, whose release sink and gate pull-up take VOUT
down again. A copy of the sample's deck at 2 ns steps reaches the 1.358 to
1.442 V window at 14.8 us. With the late hold-off's devices taken out of the
extracted netlist it does so at 5.1 us, with Mhs alone taken out at 8.0 us,
with the inverter alone taken out at 7.7 us, and with smaller inverter gates
and Mhs driven from a second inverter at 10.4 us (10.5 us with Chf also
shrunk to keep HF's capacitance). Turning off the hold itself (Mko's gate on
VSS) left it at 14.85 us, so the loads on HF, not the hold, move it. At 20 ns
steps the bench followed the ring on another path and read 1.040 V at 20 us,
which is how it was found. The bench now steps at 2 ns (1.4075 V, as at 1
and 0.5 ns).

The start is within the start-up row's 50 us, but the ring is a failure of
its own and stays open. The rising half has no way to tell this slow, ringing
rise from a release, the same weakness as the start-up stall of attempt 10 of
the third fast path. No fix was tried in this work.

## No regulation at light load with sf transistors at -40 C

With sf transistors (typical passives) at -40 C, scratch runs with the core
extracted (a DC sweep of the load and a start-up with a 10 us ramp) left
VOUT near VIN at light load, and the start-up never entered the 1.358 to
1.442 V window. Cause: with the amplifier's output at VIN the follower is
off, and the buffer's shunt, at the level shift's own Vsg, sinks about as
much current as the PBIAS pull-ups supply. The buffer then cannot lift the
gate near VIN, and the 6 mm array still passes milliamperes. No fix: no row
of the specification binds at sf, so the circuit is unchanged, and the
README and the datasheet's operating range say that it regulates at the
four sign-off corners only (design review, case T6). CI does not repeat
these runs, and they were not repeated for this note.

## Slow load edge dips deeper under the late hold-off

Scratch copies of `load_step` with the 0 to 20 mA rise stretched from 500 ns
to 5 us (core extracted, one run at each corner, 2026-12-25) dip 257.7 mV at
tt and 290.3 mV at ff_hot, far under the 500 ns edge's 133 and 168 mV.
Cause: on a slow edge the falling half's events come more than about 100 ns
apart, so the late hold-off (see "Relaxation cycle at a light load") holds
the falling half off for about 0.4 us while the load keeps rising, and only
the slow loop answers. On the 500 ns edge the events come close enough that
the hold never starts. The runs with the hold taken out (Mko's gate tied to
VSS) that show this were not repeated for this note. No fix: the
specification's undershoot row names a 500 ns edge, so the circuit is
unchanged, and the README and the datasheet say that the undershoot figures
hold for a 500 ns edge only.
