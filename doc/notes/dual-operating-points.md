# Operating points of the dual

Every static bench of the dual starts from a DC operating point of the whole two-channel circuit, and ngspice finds it only the slow way. Dynamic and true gmin stepping fail at typical and at slow_cold. Source stepping finds the states at typical, slow and fast, in about 8 s a state, but fails at slow_cold (ss, 1.08 V, -40 C). ngspice then takes the end of its transient fallback as the operating point. With `optran 0 0 1 1e-11 1e-9 0` that is the circuit 1 ns after start (OUT 0.024 V, REF 0.689 V, VCMF 0.020 V), which is how the first `dual_span` showed a false state there. A plain `op` with the default fallback ran for more than ten minutes at slow_cold without an answer, and a 3 us transient fallback with a 1 us supply ramp took 150 s and still left OUT 140 uV short.

We tried, each at slow_cold on the schematic without mismatch:

- `.nodeset` on the 50 nets of the loops and the bias at their typical values, and then on all 1442 named nets at the exact slow_cold solution. The first Newton solve failed in both cases, and so did it at typical with nodesets at the typical solution.
- Source stepping with `itl2=400`, spice3 source stepping in 50 steps and spice3 gmin stepping in 30 steps. All failed.
- One DC sweep over the six states of `dual_static`, with the pins driven from tables of a swept source, in whole states and in quarter and tenth steps. Nearly every step fell back to a fresh solve, as the single channel's static bench found: the drivers' gate pairs are cross-coupled, so every change of code crosses a fold.

What works is continuation in temperature. At slow_cold each state is solved by source stepping at 27 C and then, with `dc temp 27 -40`, in one step at -40 C, starting from the first solution. The 27 C start fails in turn for one state of `dual_static` at fast (1.32 V), where a plain operating point at -40 C converges, so only a corner below 0 C at under 1.1 V takes the temperature step, and every other corner solves each state directly. `dual_static`, `dual_span` and `dual_power` work this way, with the transient fallback turned off (`optran 0 0 1 0 0 0`), so a state that still fails stops the run instead of giving a figure. `measure.dual` also fails a run whose log shows a transient operating point.

At slow (125 C) both ways converge, so they were compared there, each state of `dual_static` solved from 27 C and directly, on the schematic without mismatch:

| State | Direct (V) | From 27 C (V) | Difference (uV) |
|---|---|---|---|
| a 512, b 0 | 0.5348792877 | 0.5348805144 | +1.23 |
| a 512, b 1023 | 0.5348718162 | 0.5348717935 | -0.02 |
| b 512, a 1023 | 0.5348717880 | 0.5348717886 | 0.00 |
| b 512, a 0 | 0.5348805117 | 0.5348805054 | -0.01 |
| b alone | 0.5348717603 | 0.5348717622 | 0.00 |
| a alone | 0.5348717681 | 0.5348717656 | 0.00 |

The one difference over 1 uV is the direct solve falling short: without mismatch the two channels are the same circuit, and the direct solve of b 512 with a 0 lands within 0.01 uV of the temperature step for a 512 with b 0.

Each state still costs about 8 s, five to six times the 12 s a run that `dual_static` may take with its 30 mismatch samples at four corners.

| Run (schematic, no mismatch) | CPU seconds |
|---|---|
| `dual_static`, typical | 51 |
| `dual_static`, slow_cold | 74 |
| `dual_static`, slow, every state from 27 C | 72 |

Under mismatch source stepping is a lottery. `signoff sim signoff/dual.toml dual_static --corner typical --schematic --samples 3` lost sample 2, where the first state (a 512, b 0) failed, while samples 1 and 3 gave all six readings. With `option itl2=100` sample 2 converged, but sample 1 failed in the same state, and the run cost 40 % more. The state with the other channel at code 0 is the one that fails, here and at fast. So `dual_static` cannot yet run its 30 samples, and the fix is the circuit's: every state has to converge from zero as the single channel's do since its bias was changed.

`.noise` and `.ac` start from an operating point of their own, which no continuation can reach. `dual_noise` and `dual_buffer_loop` therefore use source stepping at the corner's temperature and stop where it fails, which they do at slow_cold. The single channel had the same failure at slow_cold, caused by a false state of the bias block on the gmin path (see dc-convergence-slow-cold.md). The dual's bias is on the failing path again. In copies of the `dual_static` deck at slow_cold, code 512 on both channels, source stepping converged with `bias_dual` replaced by four ideal 5 uA sinks and EITHER tied high (OUT 0.53319 V, 71 s with the failed gmin stepping before it), and failed with the real `bias_dual` and the standby gates taken out. Gmin stepping failed in both copies, so something besides the bias stops it.

Fix: the causes were the wake timer and the load on the shared bias core under gmin stepping (doc/notes/dual-gmin-wake-timer.md). Every state now converges from zero by dynamic gmin stepping at all four corners, and the benches use a plain `op` with the transient fallback off (`optran 1 1 1 0 0 0`) instead of the temperature step.
