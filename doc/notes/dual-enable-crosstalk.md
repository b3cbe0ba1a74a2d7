# Enable crosstalk of the dual

A channel that goes into standby or wakes moved the other channel's output at code 512 by up to 4.2 LSB at typical, against the project's 1 LSB row. Four causes were found one after the other, each with a short run on the schematic at typical (`dual_function`, and a probe deck with both channels at code 512 and EN_B falling at 1 us and rising at 5 us, saving OUT_A, REF, VCMF, the bias lines and channel b's nodes).

| Design | EN falls (LSB) | EN rises (LSB) | What dominated |
|---|---|---|---|
| First cut: A off with EN, legs to DUMP at once | 4.22 | 1.69 | A let go of VG while legs were still on it, and its output pull-down crashed OUT in 20 ns |
| A and its bias held on for the timer's 1 us after EN falls | 2.41 | 1.68 | the A output of the shared bias switching off and on, which kicked the common cascode gate by 8 mV and 29 mV |
| The same with 10 pF on the bias's NMOS and cascode gate lines | 1.31 | 0.79 | the cascode-gate kick, now 3.9 mV but slow |
| A's bias outputs steered to VDD while off instead of switched | 1.10 | 0.75 | A's 4 um pull-down taking OUT from 0.88 V to VSS in 20 ns, which kicked VG, the legs, VP and through B the shared VCMF |
| Opamp pull-down 0.5 um by 2 um, about 1 us for 20 pF | 0.42 | 0.75 | on rising EN, the legs leaving DUMP for VG once the timer lets them go, through REF |

The fixes kept are the last two rows together with the hold: `on_x` (EN or the timer's output) enables opamp A and its bias, the A outputs of `bias_dual` steer their 5 uA to VDD while off, and the opamp's output pull-down is weak. The 10 pF on the bias lines was dropped again once the outputs were steered. The single channel shares the opamp, so its OUT now falls to VSS in about 1 us after EN falls instead of 20 ns; no row of the single channel depends on that time.

Later each channel got a bias core of its own, so that the operating point converges (doc/notes/dual-gmin-wake-timer.md), and the two channels' bias lines are now apart as well. With every change in, `dual_function` gave 0.57, 0.66 and 0.53 LSB at typical, fast and slow_cold on the schematic.
