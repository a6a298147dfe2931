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
