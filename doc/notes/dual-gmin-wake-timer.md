# Gmin stepping of the dual: the wake timer and the shared bias

The dual found no DC operating point by gmin stepping at any corner, while the single channel finds every one that way. We stopped dynamic gmin stepping at fixed shunts (`option gshunt`) in copies of the `dual_power` deck at slow_cold, with a at code 512 and b at code 0, and read the circuit there. It converged down to 1e-6 S and failed at 1e-7 S.

## Wake timer

At 1e-6 S the timer node of each wake timer sat at 0.13 V instead of 1.07 V. The node hangs on 820 kOhm of rhigh, so the shunt of the stepping held it low until about 1e-7 S. Both channels were therefore parked, with their codes forced to 1023, and the codes jumped to their real values only near the end of the stepping, where every node is nearly free and the cross-coupled gate pairs of the drivers snap. No gmin step could follow that jump. With the timer's resistor replaced by 1 kOhm in the same copy, dynamic gmin stepping converged (OUT_A 0.53313 V).

The fix gives each delay a ramp of its own, and each ramp sits at 0 V in the state where it decides its output, which is where the shunt pulls it anyway:

| Ramp | Driven from | At 0 V while | Decides |
|---|---|---|---|
| wake | EN inverted | EN high | park |
| hold | EN | EN low | on |

A single ramp driven from EN inverted, tried first, fixed the states with both channels on but not a channel alone, because on of the parked channel then fell only late in the stepping. The second ramp costs one more rhigh of 300 um and one 1.9 pF capacitor a channel. The wake ramp is 310 um long, 3 % over the hold ramp, because a falling ramp crosses the kit inverter's threshold sooner than a rising one. Three inverters follow it so that park falls as sharply as before. The timer alone, EN stepped on a powered supply:

| Corner | park after EN rises, old (us) | new (us) | on after EN falls, old (us) | new (us) | park fall time, old (ns) | new (ns) |
|---|---|---|---|---|---|---|
| typical | 1.348 | 1.356 | 1.166 | 1.166 | 1.28 | 0.22 |
| slow_cold | 2.141 | 2.191 | 1.458 | 1.457 | 2.26 | 0.86 |

Park still rises within 0.2 ns of EN falling, as before. The on column is shorter than the park column, which fits a hold ramp that had not fully recharged before EN fell: the two ramps have nearly the same resistor and capacitor, so after a long time with EN high the hold lasts about as long as the wake delay.

## Shared bias

With the new timer, both channels at code 512 still failed at slow_cold, between 3e-7 and 1e-6 S. At 1e-6 S the bias core was starved (NMOS gate 0.207 V, cascode gate 0.193 V, 80 nA in its resistor), where the single channel's bias at the same shunt already ran at about 2 uA (0.294 V and 0.373 V). Every MOS gate of the kit's models takes the stepping's shunt on an internal node: two gates on a net held by an ideal 0.3 V source drew 0.6 uA at 1e-6 S. The dual's one core drove four outputs instead of two, so its NMOS gate and cascode gate each carried two more gates, and under the shunt that load starved a core whose start-up cannot work there. Adding a single output mirror or a single output cascode to the single channel's bias was enough to starve it in the same way (NMOS gate 0.215 V and 0.241 V). The core then started only near 1e-7 S, and the four opamps and both ladders changed with it, which the stepping could not follow.

Each channel now has a core of its own with two outputs, A's steered and B's plain, exactly the load of the single channel's core. Both cores run while either EN is high, so a channel in standby keeps its opamp B biased as before. The second core costs its three 5 uA branches, about 18 uW at typical, and with both EN low it adds 0.5 nA of leakage at typical and 11 nA at slow (the bias alone, old against new). `bias_core` and `bias_output` are unchanged. With both changes, both channels at code 512 and a alone at code 512 converge at slow_cold by dynamic gmin stepping (OUT 0.53312 V).

## Runs

With both changes every operating point of the five benches converged by dynamic gmin stepping, at the corner's own temperature and without a failed step: 28 solves a corner, none by source stepping. The temperature step is gone from `dual_static`, `dual_span` and `dual_power`, and the transient fallback stays off. `signoff sim signoff/dual.toml BENCH --corner NAME --schematic --samples 0`:

| Bench | Figure | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|
| dual_span | span (V) | 0.7024 | 0.7077 | 0.6958 | 0.7073 |
| dual_span | code 0 (V) | 0.1767 | 0.1812 | 0.1737 | 0.1792 |
| dual_span | code 1023 (V) | 0.8791 | 0.8890 | 0.8695 | 0.8864 |
| dual_static | DC crosstalk (LSB) | 0.0097 | 0.0130 | 0.0060 | 0.0157 |
| dual_static | midcode error (mV) | 0.209 | 7.07 | 6.25 | 5.31 |
| dual_noise | worst state (uVrms) | 34.28 | 41.05 | 28.71 | 31.61 |
| dual_buffer_loop | phase margin (deg) | 72.14 | 76.07 | 68.79 | 71.65 |
| dual_power | both on (uW) | 749.8 | 821.2 | 739.8 | 444.5 |
| dual_power | one in standby (uW) | 578.2 | 633.7 | 570.4 | 343.1 |
| dual_power | both EN low (nA) | 47.8 | 938 | 80.9 | 3.11 |

`dual_noise` misses its 40 uVrms stretch at slow. `dual_noise` and `dual_buffer_loop` gave no figure at slow_cold before.

The operating point did not get cheaper. Dynamic gmin stepping takes about 7 CPU seconds a state at typical and about 15 at slow_cold, where source stepping took 4 to 6.5 s at typical on the old circuit. Source stepping still fails at slow_cold on the new circuit, near 1 % of the supply.

| Bench, CPU seconds | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| dual_span | 79 | 54 | 101 | 104 |
| dual_static | 78 | 74 | 49 | 116 |
| dual_noise | 48 | 50 | 30 | 68 |
| dual_buffer_loop | 91 | 102 | 69 | 122 |
| dual_power | 56 | 57 | 35 | 59 |

Before the change, `dual_static` took 51 s at typical and 74 s at slow_cold (with the temperature step), and `dual_power` 53 s at slow_cold.
