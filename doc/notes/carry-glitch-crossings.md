# Carry glitch over 2 LSB at the 1.32 V, −40 C crossings

`make crossings` at commit 8f0055e gave a glitch peak of 2.06 LSB at slow_cold_high (ss, 1.32 V, −40 C) and 2.15 LSB at fast_passives_slow (ff, 1.32 V, −40 C, slow passives), both at the 512 to 511 carry, against the project's 2 LSB row. slow_passives_fast (ss, 1.08 V, 125 C, fast passives) met it with 1.999 LSB at 768 to 767. The four locked corners give 1.20 to 1.46 LSB, and every impulse stays under 0.14 nV s.

## Cause

The charge dummies cancel the gate charge of the legs that change sides only while the gate edge is slow enough to avoid spikes on VG and DUMP and fast enough to keep the two switches of a leg from both being weak for long (doc/notes/carry-glitch.md). The edge is the RC of the 39 kOhm rhigh in series with each gate and the gate's capacitance, so it follows the resistor. We ran `dac_carry` at the crossings with the resistor changed in a copy of the tree (`signoff sim signoff/crossings/crossings.toml dac_carry`, extracted core, peak in LSB):

| Gate resistor | slow_cold_high | fast_passives_slow | slow_passives_fast | fast_hot_low |
|---|---|---|---|---|
| rhigh l = 8 um (about 26 kOhm) | 1.36 | 1.55 | 2.89 | |
| rhigh l = 10 um (about 33 kOhm) | 1.71 | 1.87 | 2.34 | |
| rhigh l = 12 um (39 kOhm, as built) | 2.06 | 2.15 | 2.00 | 1.32 |
| rhigh l = 18 um (about 59 kOhm) | 2.79 | | | |
| rhigh l = 24 um (about 78 kOhm) | 3.41 | | | |
| rppd w = 0.5 um, l = 36 um | 1.43 | 1.25 | 2.60 | 1.65 |

The cold crossings at 1.32 V want a faster edge and the hot crossing at 1.08 V with fast passives a slower one. The rppd resistor, whose first-order temperature coefficient is +170 ppm/K against −2300 ppm/K for rhigh in the kit's models, brought the cold crossings under 2 LSB but not the hot one, so the temperature of the resistor is only part of it. No single resistor met all three.

## Status

Not fixed. The design keeps the 39 kOhm rhigh, which meets the row at every locked corner, and the two crossings are listed in doc/crossings.md. An edge that does not follow a resistor, for example a driver whose pull-up and pull-down currents come from the bias block, is the next thing to try, with `dac_carry` run at all four corners and all four crossings.
