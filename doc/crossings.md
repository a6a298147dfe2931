# Corner crossings

The four sign-off corners pair each process with one supply, one temperature and one setting of the passives. The specification allows any supply from 1.7 to 1.95 V and any temperature from -40 to 85 C, so before we call the corners closed we also run the shortest benches once at three crossings that those four leave out. The runs are made by hand and are not part of CI. The results below are kept as they came out, and a row that misses is kept too.

| Crossing | Process | Supply (V) | Temperature (C) | Passives | Sign-off corner it differs from |
|---|---|---|---|---|---|
| `ss_cold_low` | ss | 1.7 | -40 | low | `ss_cold` (high passives) |
| `ff_hot_1v7` | ff | 1.7 | 85 | low | `ff_hot` (1.95 V) |
| `ff_hot_high` | ff | 1.95 | 85 | high | `ff_hot` (low passives) |

Each drawn block runs its own bench with its layout extracted (`ea_gm`, `buf_zgate`, `fda_igate`). The bias, the pass array and the divider have no bench of their own, so the whole regulator runs the `function` and `stability` benches, with the amplifier, the buffer and the FDA extracted and the other three cells from their schematics, as in the sign-off. The bounds are the same as in the sign-off configurations.

## Running

`crossings/euryldo_crossings.toml` holds the three crossings, the five benches and one row for each. `make crossings` (or `sh crossings/run.sh` from the project's root, after `make netlists layout`) runs `signoff sim` for every bench at every crossing, one simulation at a time, and writes the table below to `build/crossings/table.md`. Each run keeps its decks and logs in `build/crossings/BENCH.CROSSING/`. The script exits non-zero when a row misses, when a run leaves no figure, or when a drawn block was simulated from its schematic. The 15 runs take about 2.5 minutes on one core, and the FDA's transient is the longest of them.

## Results

The figures come from the run of 2026-12-24. The whole regulator's verdicts read "met on the schematic" in the tool's table because the bias, the pass array and the divider are not drawn.

| Bench | Netlist | Limit | ss_cold_low | ff_hot_1v7 | ff_hot_high |
|---|---|---|---|---|---|
| amplifier Gm, `ea_gm` (uS) | extracted | at least 214 | 334.9 | 264.5 | 267.8 |
| follower gate-node resistance, `buf_zgate` (ohm) | extracted | at most 9700 | 5609 | 8813 | 8086 |
| FDA gate current, `fda_igate` (uA) | extracted | at least 200 | 402.6 | 310.3 | 451.1 |
| function, largest \|Vout - 1.4 V\| (mV) | core extracted | at most 42 | 7.5 | 16.0 | 19.2 |
| phase margin, worst of 0, 1, 20 mA (deg) | core extracted | at least 45 | 63.0 (1 mA) | 65.6 (0 mA) | 63.3 (20 mA) |

Every row is met at every crossing.

## Notes

The crossings move three figures past their worst at the sign-off corners, though not past their bounds. At `ff_hot_1v7` the follower's gate-node resistance is 8.81 kohm against 8.35 at `ff_hot`, which leaves 9% to the bound, and the amplifier's Gm and the FDA's gate current are the lowest seen so far (264.5 uS and 310 uA, against 267.8 uS and 355 uA at `ff_hot`). The block benches bias each block with kit diodes at a fixed 0.5 uA, so these are not the in-circuit figures, but the gate resistance is the one to watch if the follower is resized.

The function error at `ff_hot_high` is set by the no-load plateau, where Vout sits at 1.419 V, and it falls to 8.9 mV at 20 mA. At `ff_hot` the function row reads 17.0 mV, so high passives at the highest supply add about 2 mV.

In every stability run the operating point was within 20 mV of 1.4 V, and the gate break gave the lower margin. The lowest, 63.0 deg at `ss_cold_low` and 1 mA, is above the 61.1 deg of `ss_cold`, which differs from it only in its high passives.

| Crossing | Load (mA) | Vout at the operating point (V) | Margin at FB (deg) | Margin at the gate (deg) | Crossover at FB (kHz) |
|---|---|---|---|---|---|
| `ss_cold_low` | 0 | 1.400 | 67.6 | 65.4 | 154 |
| `ss_cold_low` | 1 | 1.395 | 84.0 | 63.0 | 275 |
| `ss_cold_low` | 20 | 1.392 | 79.8 | 63.4 | 1817 |
| `ff_hot_1v7` | 0 | 1.416 | 68.2 | 65.6 | 124 |
| `ff_hot_1v7` | 1 | 1.410 | 82.1 | 75.1 | 261 |
| `ff_hot_1v7` | 20 | 1.408 | 73.4 | 66.0 | 1644 |
| `ff_hot_high` | 0 | 1.419 | 73.2 | 70.2 | 75 |
| `ff_hot_high` | 1 | 1.410 | 84.1 | 78.5 | 184 |
| `ff_hot_high` | 20 | 1.409 | 74.6 | 63.3 | 1355 |
