# Crossing corners

The locked corners move process, supply, temperature and passives together. Slow is ss at 1.08 V and 125 C with slow passives, fast is ff at 1.32 V and -40 C with fast passives, and slow_cold is ss at 1.08 V and -40 C. Pairings such as fast transistors at 125 C on the low supply, or fast passives with slow transistors, are never simulated there, although the specified ranges (1.08 to 1.32 V, -40 to 125 C) allow them. In those cases the resistor-set bias currents and the devices that carry them come from opposite ends of the process, and the headroom of the input pairs and the bias moves in ways the locked corners do not show. Before the corners count as closed, we ran each block's shortest benches once at four such crossings, outside CI.

| Crossing | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| slow_passives_fast | ss | 1.08 V | 125 C | bcs |
| fast_passives_slow | ff | 1.32 V | -40 C | wcs |

The reference stays at 0.9 V at every crossing.

## Configuration and benches

`signoff/crossings/crossings.toml` includes `signoff/twigdac.toml` and adds the four corners, so the cells, benches and rows are exactly those of the sign-off. It sits below `signoff/` so that CI, which runs every configuration at the top of `signoff/`, does not pick it up.

| Bench | Block | Figure |
|---|---|---|
| main_loop | opamp A in its feedback network | phase margin |
| buffer_loop | opamp B at its load | phase margin |
| opamp_noise | opamp and bias | input noise over the band |
| dac_span | core and drivers | output at codes 0 and 1023 |
| dac_settling | drivers and opamps | settling after a full-scale step |
| dac_noise | whole DAC at code 512 | integrated output noise |
| bias_startup | bias | start-up time, and whether it leaves the dead state |
| dac_wakeup | whole DAC | time to 0.5 LSB after supply ramp and EN |
| cmdiv_ac | divider and filter | filter corner |

## Commands

The runs were made on the schematic at commit 17eb01f, with no mismatch sample, one crossing at a time on 3 cores:

```
signoff validate signoff/crossings/crossings.toml
signoff sim signoff/crossings/crossings.toml main_loop buffer_loop opamp_noise dac_span dac_settling dac_noise bias_startup dac_wakeup cmdiv_ac --corner fast_hot_low --samples 0 -j 3 --out build/sim/crossings_fast_hot_low
signoff sim signoff/crossings/crossings.toml main_loop buffer_loop opamp_noise dac_span dac_settling dac_noise bias_startup dac_wakeup cmdiv_ac --corner slow_cold_high --samples 0 -j 3 --out build/sim/crossings_slow_cold_high
signoff sim signoff/crossings/crossings.toml main_loop buffer_loop opamp_noise dac_span dac_settling dac_noise bias_startup dac_wakeup cmdiv_ac --corner slow_passives_fast --samples 0 -j 3 --out build/sim/crossings_slow_passives_fast
signoff sim signoff/crossings/crossings.toml main_loop buffer_loop opamp_noise dac_span dac_settling dac_noise bias_startup dac_wakeup cmdiv_ac --corner fast_passives_slow --samples 0 -j 3 --out build/sim/crossings_fast_passives_slow
signoff sim signoff/crossings/crossings.toml dac_span --corner slow_cold_high --samples 0 -j 3 --at vdd=1.32 --out build/sim/crossings_slow_cold_high_span
signoff sim signoff/crossings/crossings.toml dac_span --corner fast_passives_slow --samples 0 -j 3 --at vdd=1.32 --out build/sim/crossings_fast_passives_slow_span
```

`make crossings` runs the same commands again and writes a log beside each output folder (`build/sim/crossings_<crossing>.log`). It fails if any run fails. Since the core was drawn, `signoff/twigdac.toml` simulates the core extracted from its layout, so a rerun no longer repeats these schematic runs exactly.

| Run | Wall time | CPU time |
|---|---|---|
| fast_hot_low | 278 s | 432 s |
| slow_cold_high | 367 s | 610 s |
| slow_passives_fast | 279 s | 543 s |
| fast_passives_slow | 288 s | 509 s |
| dac_span at 1.32 V, both crossings | 20 s | 20 s |

## Results

Every figure below is from the schematic in the runs above. Every row with a limit is met at all four crossings.

| Figure | Limit | fast_hot_low | slow_cold_high | slow_passives_fast | fast_passives_slow | Verdict |
|---|---|---|---|---|---|---|
| main_loop.pm_deg | at least 55 deg | 65.8 | 74.6 | 65.5 | 74.7 | met |
| buffer_loop.pm_deg | at least 55 deg | 83.7 | 87.2 | 83.1 | 86.3 | met |
| opamp_noise.input_noise_nv | none | 18.3 | 15.6 | 18.8 | 15.2 | within the 30 nV/rtHz budget |
| dac_span.span_v at 1.08 V | at least 0.68 V | 0.707 | 0.716 | 0.708 | 0.716 | met |
| dac_span.out_min_v at 1.08 V | at least 0.15 V | 0.192 | 0.193 | 0.194 | 0.191 | met |
| dac_span.out_max_v at 1.08 V | at most 0.93 V | 0.899 | 0.909 | 0.902 | 0.907 | met |
| dac_settling.settle_us | at most 1.5 us | 0.491 | 0.988 | 0.488 | 0.896 | met |
| dac_noise.noise_uvrms | at most 60 uVrms | 41.2 | 35.1 | 42.0 | 34.4 | met |
| bias_startup.startup_us | at most 5 us | 0.188 | 0.270 | 0.399 | 0.276 | met |
| dac_wakeup.wake_us | none | 0.809 | 1.04 | 0.957 | 0.990 | printed |
| cmdiv_ac.corner_hz | none | 2.23 MHz | 1.56 MHz | 2.23 MHz | 1.56 MHz | printed |

The span rows are held at 1.08 V at every corner, so signoff ran `dac_span` at 1.08 V at the two 1.32 V crossings as well. At slow_cold_high that point is the locked slow_cold corner itself. The window at the crossings' own 1.32 V supply is shown below for comparison; no row applies there.

| Figure at 1.32 V | slow_cold_high | fast_passives_slow |
|---|---|---|
| dac_span.out_min_v | 0.193 V | 0.190 V |
| dac_span.out_max_v | 0.909 V | 0.907 V |
| dac_span.span_v | 0.716 V | 0.717 V |

The 40 uVrms stretch goal for noise is missed at both 125 C crossings (41.2 and 42.0 uVrms), where the two opamps give about 25 uVrms each. It gates nothing. The bias left its dead state in all three `bias_startup` cases at every crossing. Every operating point converged by gmin stepping, and none fell back to a transient. The singular-matrix warnings in the logs come from the first Newton attempt on ladder nodes, before the stepping.

No block stopped working and no row was missed, so no case was added as a row with `at` and no design note was written.

## Not run

`dac_function`, `dac_static` (mismatch), `dac_power` (typical only), the model and the logic benches were not run at the crossings. No mismatch samples were drawn. No extracted layout was simulated.
