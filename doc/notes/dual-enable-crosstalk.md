# Enable crosstalk of the dual misses its row

`dual_function` toggles each channel's EN while the other channel holds code 512. The victim moved by up to 4.2 LSB at typical with 41 pF on VCMF, and by 2.4 LSB at typical and 2.7 LSB at fast with 135 pF, against the project's 1 LSB row. The falling EN is the worse edge at every corner run. The runs up to fast started from the operating point with the 20 ns step cap, and the slow_cold run woke both channels from power-down with the 10 ns cap, as the bench now does.

| Corner | VCMF | EN falls (LSB) | EN rises (LSB) | Largest impulse (nV s) |
|---|---|---|---|---|
| typical | 41 pF | 4.22 | 1.69 | 0.52 |
| slow | 41 pF | 3.69 | 2.01 | 0.68 |
| typical | 135 pF | 2.41 | 1.71 | 0.28 |
| fast | 135 pF | 2.69 | 1.57 | 0.27 |
| slow_cold | 135 pF | 2.14 | 1.57 | 0.25 |

To find the paths, the bench's `run.sp` at typical (41 pF) was run again with both channels at code 512, EN_B falling at 0.5 us and rising at 3 us, saving the shared nodes (`build/scratch/endiag`, 149 CPU seconds).

When EN_B falls, the switch of b's opamp-A bias output opens and kicks the shared cascode gate line of the bias core by -52 mV within 10 ns, and the NMOS gate line by -3.7 mV. The bias line of a's opamp A moves by 0.8 mV for about 100 ns. At the same time every leg of b steps to DUMP and b's opamp A turns off, and VCMF dips by 2.8 mV within 5 ns. VP_A follows by -3.5 mV at 20 ns, and OUT_A reaches -3.9 LSB at 40 ns. When EN_B rises, the same switch kicks the cascode gate line by +98 mV and OUT_A moves by +1.5 LSB at 25 ns. About 1.35 us later the wake timer releases b's legs, REF rises by 0.8 mV and OUT_A moves by -1.2 LSB.

The larger VCMF capacitor reduces only the VCMF share. The bias kick needs a fix in `bias_dual`, for example a capacitor on each shared gate line or an output switch that does not couple into the shared cascode gate. The wake timer is not the cause: every waking opamp A held VG within 3 mV of VP before its `park` fell, and its size was left alone.

| Corner | Park falls after EN (us) | VG held before park falls (us) | VG - VP when park falls (mV) |
|---|---|---|---|
| typical | 1.35 | 0.52 | 0.42 |
| slow | 1.48 | 0.84 | 0.52 |
| fast | 1.07 | 0.16 | 0.67 |
| slow_cold | 2.14 | 0.66 | 0.27 |
