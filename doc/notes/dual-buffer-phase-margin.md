# Opamp B lost phase margin in the dual

`dual_buffer_loop` at typical on the schematic gave 51.4 deg for opamp B at code 0 and 52.7 deg at code 1023, in both channels, under the 55 deg row. The single channel's `buffer_loop` in the same conditions gives 72.2 and 75.2 deg.

Cause: the 31 pF that the dual adds on VCMF (`xc_vcmf_1` to `_4`). B's non-inverting input sits on VCMF, and its wide input pair sees the impedance there through its gate capacitance. With only the divider's 10 pF, VCMF is a poor AC ground near B's crossover and part of the pair's transconductance is lost to it. With 41 pF it is a good one, so the crossover rises from 17.8 to 23.8 MHz and runs into B's higher poles. The same bench with the four capacitors deleted from its deck gave 70.8 deg at 19.6 MHz (channel a, code 0).

Fix: the filter capacitor is kept off B's input at high frequency. Each B takes VCMF through 8 kOhm (nine of the divider's 886 Ohm units) and 10 pF of its own, which is the source the single channel's B sees. With 135 pF on the shared VCMF, B's phase margin had fallen to 35.7 degrees at fast, and 1.8 kOhm or 3.5 kOhm in front of each B gave 34.9 and 44.0 degrees; with 8 kOhm and 10 pF it is 72.2 degrees at typical (`signoff sim`, schematic), and the DAC-to-DAC crosstalk of the rising step fell from 0.56 to 0.39 LSB at typical, because the kick of one B reaches the other through two filters.

Runs: `signoff sim signoff/dual.toml dual_buffer_loop --corner typical --schematic --samples 0` and `signoff sim signoff/twigdac.toml buffer_loop --corner typical --schematic --samples 0`, and the first run's deck with the four capacitors removed.
