# Opamp sized for 40 uVrms at every corner

The output noise at code 512 was 45.9 uVrms at slow against the 40 uVrms goal, and 51.3 uVrms at code 0. Opamps A and B gave 27.6 and 27.0 uVrms of it, the divider 18.7 and the core resistors 16.0 (`dac_noise`, slow, extracted core). The divider and the core are thermal noise of rppd that we keep, so the opamps had to lose about 40 % of their noise power.

Per-device totals of the same run showed where an opamp's noise comes from. At slow, each input transistor gave about 65 % of the opamp's power at OUT, two thirds of it channel thermal noise (the `idid` and `igig` generators, both white) and one third flicker. The mirror gave the rest, flicker and thermal in about equal parts. We therefore raised the tail current for the thermal part, and the pair's area for the flicker part.

| Device | Before | After | Why |
|---|---|---|---|
| XMtail | 16 units, 20 uA | 32 units, 40 uA | the pair stays in weak inversion, so its thermal noise power halves |
| XMin_p, XMin_n | 600u/2u | 1200u/2u, 120 fingers | half the flicker power and a little more gm per uA |
| XMmirror_in, XMmirror_out | 28u/7u | 48u/6u, 8 fingers | W/L 8 holds the mirror's VGS at twice the current, so XMdriver needs no change |
| XRzero | 8.8 kOhm | 6.2 kOhm | splits the phase margin between A and B |
| XCmiller | 3.5 pF | 7.8 pF | keeps A's crossover near 3 MHz with the doubled gm |

The opamp's input noise over the band (`opamp_noise`) fell from 20.4 to 14.8 nV/rtHz at slow, and the supply power at typical rose from 326 to 375 uW.

## Attempts

Each attempt was simulated with `signoff sim` on the extracted core, one bench and one corner at a time.

| # | Change | Noise at slow | Other rows | Result |
|---|---|---|---|---|
| 1 | tail 40 uA, pair 900u/2u, mirror 56u/7u, 6.9 pF, Rz 4.4 kOhm | 38.0 and 42.4 uVrms | A 54.4 deg at fast | missed on phase margin |
| 1a | same, Rz 6.2 kOhm | 38.0 and 42.4 uVrms | A 62.3 deg, B 76.5 deg at fast, settling 1.16 us at slow_cold | `bias_startup` stalled at slow_cold |
| 2 | pair 1200u/2u, 6.9 pF, Rz 6.2 kOhm | 14.5 nV/rtHz at the opamp's input | A 55.3 deg at fast | missed on phase margin |
| 2a | same, 7.8 pF, Rz 7.0 kOhm | 36.9 and 41.0 uVrms | A 63.3 deg, B 70.5 deg at fast | `bias_startup` stalled at slow_cold |
| 3 | mirror 48u/6u, Rz 7.0 kOhm | 37.3 and 41.6 uVrms | A 65.5 deg, B 60.8 deg at fast | met, B's margin thin |
| 3a | same, Rz 6.2 kOhm | 37.3 and 41.6 uVrms | every row below | met |

The noise figures are code 512 and code 0 from `dac_noise`. With the original 600u/2u pair and the 40 uA tail, `opamp_noise` gave 16.8 nV/rtHz at slow, which scales to about 40.2 uVrms at OUT, so the wider pair is needed. A 600u/3u pair gave 16.6 nV/rtHz, because the longer channel loses gm. The stall of attempts 1a and 2a has its own note (bias-startup-stall-mirror.md).

## Figures of attempt 3a

Output noise at code 512 and at code 0 (`dac_noise`, extracted core):

| Corner | Code 512 (uVrms) | Code 0 (uVrms) | A | B | Divider | Core |
|---|---|---|---|---|---|---|
| typical | 30.98 | 34.77 | 16.6 | 16.3 | 15.6 | 13.2 |
| slow | 37.35 | 41.60 | 20.0 | 19.6 | 18.7 | 16.0 |
| fast | 25.79 | 28.93 | 13.7 | 13.5 | 13.1 | 11.0 |
| slow_cold | 28.79 | 32.35 | 15.5 | 15.2 | 14.3 | 12.2 |

The other rows, each on the extracted core except `opamp_noise`:

| Figure | typical | slow | fast | slow_cold | Limit |
|---|---|---|---|---|---|
| Phase margin of A (`main_loop`, deg) | 72.6 | 80.3 | 62.8 | 72.9 | at least 55 |
| Phase margin of B (`buffer_loop`, deg) | 72.5 | 76.2 | 69.1 | 71.8 | at least 55 |
| Settling, worse edge (`dac_settling`, us) | 0.70 | 0.89 | 0.84 | 1.15 | at most 1.5 |
| Bias start-up (`bias_startup`, us) | 0.23 | 0.40 | 0.25 | 0.38 | at most 5 |
| Span at 1.08 V (`dac_span`, V) | 0.713 | 0.716 | 0.708 | 0.716 | at least 0.68 |
| Code 0 at 1.08 V (`dac_span`, V) | 0.191 | 0.194 | 0.188 | 0.193 | at least 0.15 |
| Code 1023 at 1.08 V (`dac_span`, V) | 0.903 | 0.910 | 0.897 | 0.909 | at most 0.93 |
| Opamp input noise (`opamp_noise`, nV/rtHz) | 12.3 | 14.8 | 10.2 | 11.6 | |

Supply power at code 512 is 374.7 uW at typical (`dac_power`). The wake-up time at slow grew from 1.19 to 1.27 us (`dac_wakeup`). The smallest step over the code sequence is 0.770 LSB at fast (`dac_function`). Over the 30 mismatch samples of `dac_static` at typical, the code-512 error is at most 5.91 mV (6.70 before) and the DNL at the major carries at most 0.365 LSB, since the larger pair and mirror have smaller offsets. The model agrees with the transistors within 0.019 dB at slow (`model`).

## Side effects

The settling time at slow_cold rose from 1.01 to 1.15 us, and the wake-up time there from 1.21 to 1.37 us. Both edges are slower, as the 100 uA output stage now also drives the larger Miller capacitor and A's crossover is a little lower (2.04 against 2.24 MHz at slow_cold). Each input transistor now has twice the gate area, so A puts more capacitance on VG and B more on VP and VCMF. The coupling from VP to VCMF that matters for the planned second channel is therefore about twice as large as before and should be taken from a simulation, not from the earlier 6 pF estimate.
