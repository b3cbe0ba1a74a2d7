# Crossing corners

The locked corners move process, supply, temperature and passives together. Slow is ss at 1.08 V and 125 C with slow passives, fast is ff at 1.32 V and -40 C with fast passives, and slow_cold is ss at 1.08 V and -40 C. Pairings such as fast transistors at 125 C on the low supply, or fast passives with slow transistors, are never simulated there, although the specified ranges (1.08 to 1.32 V, -40 to 125 C) allow them. In those cases the resistor-set bias currents and the devices that carry them come from opposite ends of the process, and the headroom of the input pairs and the bias moves in ways the locked corners do not show. Before the corners count as closed, we ran each block's shortest benches and the carry bench once at four such crossings, outside CI.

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
| dac_carry | drivers, core and opamps | glitch at the 511/512 and 767/768 carries |
| cmdiv_ac | divider and filter | filter corner |

## Commands

The runs were made at commit 8f0055e with `make crossings`, on the core extracted from its layout and with the routed decoder, with no mismatch sample, one crossing at a time on 3 cores. Each crossing is one command of this form, and the two 1.32 V crossings also get `dac_span` at their own supply:

```
signoff sim signoff/crossings/crossings.toml main_loop buffer_loop opamp_noise dac_span dac_settling dac_carry dac_noise bias_startup dac_wakeup cmdiv_ac --corner fast_hot_low --samples 0 -j 3 --out build/sim/crossings_fast_hot_low
signoff sim signoff/crossings/crossings.toml dac_span --corner slow_cold_high --samples 0 -j 3 --at vdd=1.32 --out build/sim/crossings_slow_cold_high_span
```

`make crossings` writes a log beside each output folder (`build/sim/crossings_<crossing>.log`) and exits with an error when a `signoff sim` run does, which this run did at the crossings listed below. The whole set took 12.6 minutes and 30 CPU-minutes.

## Results

Every figure below is from the extracted core in the runs above. Two rows are missed and one run gave no figure, all listed under the table.

| Figure | Limit | fast_hot_low | slow_cold_high | slow_passives_fast | fast_passives_slow | Verdict |
|---|---|---|---|---|---|---|
| main_loop.pm_deg | at least 55 deg | 64.4 | 72.9 | 64.1 | 72.9 | met |
| buffer_loop.pm_deg | at least 55 deg | 76.5 | 67.8 | 74.7 | 67.2 | met |
| opamp_noise.input_noise_nv | none | 13.3 | 11.4 | 13.6 | 11.1 | printed |
| dac_span.span_v at 1.08 V | at least 0.68 V | 0.707 | 0.716 | 0.708 | 0.716 | met |
| dac_span.out_min_v at 1.08 V | at least 0.15 V | 0.190 | 0.193 | 0.193 | 0.190 | met |
| dac_span.out_max_v at 1.08 V | at most 0.93 V | 0.898 | 0.909 | 0.901 | 0.907 | met |
| dac_settling.settle_us | at most 1.5 us | 0.616 | 1.024 | 0.604 | 1.032 | met |
| dac_noise.noise_uvrms | at most 60 uVrms (40 stretch) | 33.7 | 28.6 | 34.2 | 28.1 | met |
| dac_noise.noise_code0_uvrms | at most 45 uVrms | 36.9 | 32.1 | 37.6 | 31.6 | met |
| dac_carry.glitch_peak_lsb | at most 2 LSB | 1.32 | 2.06 | 2.00 | 2.15 | missed at two |
| dac_carry.glitch_impulse_nvs | at most 0.3 nV s | 0.091 | 0.093 | 0.133 | 0.132 | met |
| bias_startup.startup_us | at most 5 us | 0.191 | 0.270 | 0.406 | 0.277 | met |
| dac_wakeup.wake_us | none | 0.857 | no figure | 1.000 | 1.100 | printed |
| cmdiv_ac.corner_hz | none | 2.23 MHz | 1.56 MHz | 2.23 MHz | 1.56 MHz | printed |

The span rows are held at 1.08 V at every corner, so signoff ran `dac_span` at 1.08 V at the two 1.32 V crossings as well. At slow_cold_high that point is the locked slow_cold corner itself. The window at the crossings' own 1.32 V supply is shown below for comparison; no row applies there.

| Figure at 1.32 V | slow_cold_high | fast_passives_slow |
|---|---|---|
| dac_span.out_min_v | 0.193 V | 0.190 V |
| dac_span.out_max_v | 0.909 V | 0.907 V |
| dac_span.span_v | 0.716 V | 0.717 V |

## Listed misses

- The carry glitch misses its 2 LSB row at both 1.32 V, −40 C crossings (2.06 LSB at slow_cold_high and 2.15 LSB at fast_passives_slow, both at the 512 to 511 carry) and meets it by 0.001 LSB at slow_passives_fast (1.999 LSB at 768 to 767). The glitch depends on the gate edge, which is the RC of the 39 kOhm rhigh with the switch gate, and the two kinds of crossing want opposite edges (doc/notes/carry-glitch-crossings.md). No edge resistor we tried meets both, so the case is listed here and not yet held as a row. The impulse row is met at every crossing.
- `dac_wakeup` gave no figure at slow_cold_high: ngspice stopped with 'timestep too small' on the d9 pin 0.31 us into the supply ramp, the kit's MOS-model stall that the bench's 10 pA abstol already works round at slow_cold. The wake-up from EN at the locked corners and at the other crossings is within 1.34 us.

Every other row with a limit is met at all four crossings, and the noise stretch goal of 40 uVrms too. The bias left its dead state in all three `bias_startup` cases at every crossing.

## Not run

`dac_function`, `dac_static` (mismatch), `dac_power` (typical only), the model and the logic benches were not run at the crossings. No mismatch samples were drawn.
