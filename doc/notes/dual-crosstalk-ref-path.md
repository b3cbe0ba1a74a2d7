# DAC-to-DAC crosstalk through REF

The `dac_crosstalk_peak` row (at most 1 LSB) is missed on the 1023 to 0 step of the other channel, and three kinds of attempt did not close it. The rising step and the impulse row are met with the VCMF filter of doc/notes/dual-vcmf-filter.md.

## Cause

On the falling step every leg of the stepping channel lands on its VG while its opamp A slews OUT down by 0.7 V at about 5 V/us (40 uA tail into 7.8 pF). C_F takes only about 5 uA of the 27 uA that arrive, so VG rises by about 60 mV for 100 to 200 ns and the ladder draws about 3 uA less from REF. REF rises by about 3 mV behind its 1 kOhm source. The other channel's ladder current follows REF at once, while its VP sits behind the VCMF filter, so its OUT at code 512 moves by about −0.58 times the REF step (−R_F times its summed current over REFN − VP), −1.8 mV (−2.7 LSB) at typical. On the rising step the legs leave VG, no leg sees its excursion, and REF moves by only 0.4 mV.

## Runs

Each run is `dual_settling` at typical on the schematic with the two steps of channel a (0 to 1023 at 0.5 us and back at 2.5 us), saving OUT_B, VCMF, VP_A and REF. The peak is OUT_B's largest deviation in the dual's nominal LSB of 0.67175 mV.

| Attempt | Rising step (LSB) | Falling step (LSB) | REF on the falling step | Settling of channel a, fall (us) |
|---|---|---|---|---|
| VCMF 41 pF | 1.69 | 2.93 | +3.07 mV | 0.825 |
| VCMF 96 pF | 0.81 | 2.46 | +3.08 mV | 0.756 |
| VCMF 96 pF and 203 pF of cap_cmim on REF | 0.85 | 1.47 | +1.35 mV | 0.657 |
| VCMF 96 pF and 2 pF more across R_F | 0.65 | 1.54 | +2.18 mV | 1.083 |
| VCMF 96 pF and 3 pF more across R_F | 0.59 | 1.30 | +1.90 mV | 1.255 |

| VCMF 135 pF, each opamp B behind 8 kOhm and 10 pF of its own (the design) | 0.39 | 2.13 | | 0.734 |

A larger VCMF filter fixes the rising step only. A capacitor on REF helps in proportion to its size, and about 400 pF (270,000 um2 of cap_cmim, three times a core) would be needed. More capacitance across R_F holds VG during the slew, but it lengthens the settling of the stepping channel, which already takes 1.22 us at slow_cold with C_F alone.

## What would fix it

The excursion of VG has to shrink: an opamp A that slews at least twice as fast (about 100 uW more a channel), or a REF buffer inside the dual. Both change blocks that the single channel shares, so the row stays in `signoff/pending` with its best figure from the sign-off run.
