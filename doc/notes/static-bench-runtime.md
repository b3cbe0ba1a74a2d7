# dac_static spent its time in gmin stepping

`dac_static` solves one operating point per code. ngspice starts every `op` from zero, finds the matrix singular at the first iteration and falls back to dynamic gmin stepping. At typical the stepping spends most of its iterations stalled near a shunt of 1.35e-11 S (seen at code 512) before the last Newton step reaches the solution, so a code took 350 to 2700 Newton iterations (about 1700 on average) and a sample about 300 CPU seconds. With 30 mismatch samples this was 137 of the 202 CPU-minutes of the last CI run.

Fix: each code is now solved by source stepping alone, which takes a few hundred iterations. Source stepping fails at every code at slow_cold, and ngspice's last resort is then a transient reported as the operating point. The bench cuts that transient to 1 ns, so OUT is still near 0 V, and solves the code again with gmin stepping, as it does every later code of that run. `measure/post.py static` fails a run unless every such transient was followed by a retry. Every figure is still a converged operating point of the unchanged circuit.

Continuation from one code to the next was tried first and does not work here. The drivers' gate pairs are cross-coupled, so every path from one code to another crosses a fold where a pair flips, and Newton has to jump there however small the input steps are. One DC sweep with whole-code jumps (B-sources from a table, as in an earlier version of the bench) fell back to a fresh gmin-stepped solve at 10 of the 15 steps at typical, at all 15 at slow, fast and slow_cold, and at 12 or more under mismatch. In one mismatch sample that fallback failed both gmin steppings. Ramping the inputs in steps of 1/8 to 1/32 of a code still left 5 to 19 fallbacks at typical and cost more points, and switching one bit at a time left 9 or 10, all where a unary leg switches.

## Comparison at typical

Both benches were run with `signoff sim signoff/twigdac.toml dac_static --corner typical --samples 0 --schematic`, on the schematic without mismatch. The old bench is `git show HEAD:benches/dac_static.sp`, first through `signoff sim` and then its `run.sp` again with ngspice while the new bench ran beside it. A third run of the new bench with reltol 1e-6 in place of 1e-4 agrees with the new figures within 0.03 uV at every code, so the old figures were up to 1.5 uV short of the converged solution.

| Code | Old (V) | New (V) | New minus old (uV) |
|---|---|---|---|
| 0 | 0.191197 | 0.1911969 | -0.1 |
| 127 | 0.279593 | 0.2795929 | -0.1 |
| 128 | 0.280291 | 0.2802925 | +1.5 |
| 255 | 0.368738 | 0.3687374 | -0.6 |
| 256 | 0.369425 | 0.3694264 | +1.4 |
| 383 | 0.457909 | 0.4579084 | -0.6 |
| 384 | 0.458586 | 0.4585868 | +0.8 |
| 511 | 0.547100 | 0.5471000 | 0.0 |
| 512 | 0.547767 | 0.5477677 | +0.7 |
| 639 | 0.636308 | 0.6363073 | -0.7 |
| 640 | 0.636963 | 0.6369643 | +1.3 |
| 767 | 0.725526 | 0.7255258 | -0.2 |
| 768 | 0.726171 | 0.7261718 | +0.8 |
| 895 | 0.814751 | 0.8147504 | -0.6 |
| 896 | 0.815384 | 0.8153848 | +0.8 |
| 1023 | 0.903974 | 0.9039734 | -0.6 |

The old bench prints six digits, so its column carries up to 0.5 uV of rounding.

| Figure | Old | New | Difference |
|---|---|---|---|
| lsb_mv | 0.69675 | 0.69675 | 0.00000 |
| dnl_major_lsb | 0.091498 | 0.089435 | -0.0021 LSB |
| midcode_error_mv | 2.4200 | 2.4207 | +0.0007 mV |
| CPU seconds, one sample | 316 (alone), 387 (beside the new run) | 29 (whole `signoff sim`) | |

## Other corners and mismatch

These runs used the new bench on the schematic. The old figures at slow_cold come from the old bench in the same way.

| Run | CPU seconds | Codes solved again | dnl_major_lsb | midcode_error_mv |
|---|---|---|---|---|
| slow_cold, no mismatch | 92 (old bench 106) | 1 | 0.0535 (old 0.0522) | 6.294 (old 6.294) |
| slow, no mismatch | 48 for slow and fast together | 0 | 0.0763 | 7.688 |
| fast, no mismatch | (with slow) | 0 | 0.2221 | 2.340 |
| typical, `--samples 3` | 90 for the three | 0 | 0.084 to 0.258 | 0.98 to 5.55 |

CPU times on this machine moved by up to 50 % with the load from other jobs, so only runs made side by side compare closely.

## bias_startup and dac_function

Most of the time of `bias_startup` went into the 100 us ramp, which ran on the same 10 ns grid as the two short cases, about 13000 steps over 130 us. That case now uses a 100 ns grid, and ngspice still shortens its steps where the core starts. The figures did not move, and the 100 us case still ends with the core running and settled at every corner, which is what gives it a figure. Old and new were run with `signoff sim ... bias_startup --samples 0 --schematic`, the old one at slow_cold as its `run.sp` with the 10 ns grid put back.

| Corner | 1 us ramp, old / new (us) | 100 us ramp, old / new (us) | EN rising, old / new (us) | CPU seconds, old / new |
|---|---|---|---|---|
| typical | 0.20591 / 0.20591 | 0 / 0 | 0.24034 / 0.24034 | 338 / 156 |
| slow_cold | 0.38529 / 0.38529 | 0 / 0 | 0.27593 / 0.27593 | 350 / 144 |
| slow | - / 0.3953 | - / 0 | - / 0.20048 | - / 309 with fast |
| fast | - / 0.09695 | - / 0 | - / 0.25072 | (with slow) |

At slow and fast only the new bench was run. Its startup_us, 0.3953 and 0.2507 us, matches the 0.40 and 0.25 us of the last CI run.

In `dac_function` the 20 ns step cap is not what costs the time. With a 100 ns cap every step figure stayed within 0.0002 LSB at typical (min_step_lsb 0.908501 in both), but the run only went from 352 to 313 CPU seconds, so most of the steps must lie on the 30 code edges. The bench was left as it was.

`dac_noise` now also runs `.noise` at code 0. On the schematic it gives noise_code0_uvrms of 42.85 at typical and 51.28 at slow, against 38.03 and 45.85 at code 512, and the bench took 89 and 59 CPU seconds there, against about 50 a corner in the last CI run.
