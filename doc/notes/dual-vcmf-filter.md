# VCMF filter capacitor of the dual and the DAC-to-DAC crosstalk

Both opamps B take VCMF from the one divider, so a full-scale step of one channel reaches the other at code 512 in two ways. The dump-current step of the stepping channel kicks its VP, and B's input pair couples that kick onto VCMF. The second path is REF. On the 1023 to 0 step of channel a at typical, REF rose by 3.1 mV for about 150 ns (0.4 mV on the 0 to 1023 step), so the ladders drew about 3 uA less. On that step every leg lands on VG while opamp A is still slewing, and we take the dip to come from VG's excursion then. VG was not saved in that run. With VCMF held by its filter, the victim's output at code 512 moves by about -0.6 times REFN, so -1.8 mV (-2.7 LSB).

The filter capacitor acts on the first path only. We ran `dual_settling` with the four `xc_vcmf` devices at one unit each (41 pF on VCMF with the divider's 10 pF) and at four units each (135 pF). The 41 pF runs are `signoff sim signoff/dual.toml dual_settling --schematic --samples 0`, and the 135 pF runs are that bench's `run.sp` with `m=4`, run again with ngspice and measured by `measure.dual_transient settling`. The LSB is the dual's nominal 0.67175 mV.

| Corner | VCMF | Peak, rising step (LSB) | Peak, falling step (LSB) | Impulse (nV s) | Settling (us) |
|---|---|---|---|---|---|
| typical | 41 pF | 1.71 | 2.95 | 0.585 | 0.825 |
| typical | 135 pF | 0.56 | 2.37 | 0.400 | 0.725 |
| fast | 41 pF | 1.92 | 3.31 | 0.553 | 0.842 |
| fast | 135 pF | 0.64 | 2.70 | 0.396 | 0.862 |

Each figure is the worse victim. At 135 pF the rising step, where the VP kick dominates, is near the 0.5 LSB target, and the impulse meets its 0.5 nV s row with about 20 % margin at both corners, which 41 pF misses. The divider's corner from REF is 1.52 MHz at slow with its own 10.5 pF (`cmdiv_ac`), so about 118 kHz with 135 pF, above the 100 kHz floor. The devices are therefore four units each.

The peak row (1 LSB) is still missed on the falling step, by the REF path. A larger capacitor cannot fix it, because the capacitor only stops VCMF from following REF, and the corner rules out much more. The fix has to shorten or shrink VG's excursion on that step (opamp A, or the order in which the legs move) or lower the coupling through REF.

## Cost at wake-up from power-down

With both ENs low the ladders draw nothing, so REFN rises to 0.877 V and VCMF to 0.259 V. When either channel wakes, REFN falls to 0.821 V at once, but VCMF follows only with the filter's time constant, about 1.1 us with 135 pF (0.33 us with 41 pF). VCMF reaches OUT with a gain of about 4.2, so each OUT starts high, and while the wake timer still holds the code at 1023 it rises above the output window before it comes down to its code. The time of this wake to 0.5 LSB was not measured on the present circuit. No row covers it, and waking one channel while the other runs is not affected, because REF sees the same load in standby.
