# Operating points of the dual

Every static bench of the dual starts from a DC operating point of the whole two-channel circuit, and ngspice finds it only the slow way. Dynamic and true gmin stepping fail at typical and at slow_cold. Source stepping finds every state at 27 C with every process corner, in about 8 s a state, but fails at slow_cold (ss, 1.08 V, -40 C). ngspice then takes the end of its transient fallback as the operating point. With `optran 0 0 1 1e-11 1e-9 0` that is the circuit 1 ns after start (OUT 0.024 V, REF 0.689 V, VCMF 0.020 V), which is how the first `dual_span` showed a false state there. A plain `op` with the default fallback ran for more than ten minutes at slow_cold without an answer, and a 3 us transient fallback with a 1 us supply ramp took 150 s and still left OUT 140 uV short.

We tried, each at slow_cold on the schematic without mismatch:

- `.nodeset` on the 50 nets of the loops and the bias at their typical values, and then on all 1442 named nets at the exact slow_cold solution. The first Newton solve failed in both cases, and so did it at typical with nodesets at the typical solution.
- Source stepping with `itl2=400`, spice3 source stepping in 50 steps and spice3 gmin stepping in 30 steps. All failed.
- One DC sweep over the six states of `dual_static`, with the pins driven from tables of a swept source, in whole states and in quarter and tenth steps. Nearly every step fell back to a fresh solve, as the single channel's static bench found: the drivers' gate pairs are cross-coupled, so every change of code crosses a fold.

What works is continuation in temperature. Each state is solved by source stepping at 27 C (`dc temp 27 T`) and then in one step at the corner's temperature, starting from the first solution. `dual_static`, `dual_span` and `dual_power` do this for every state, with the transient fallback turned off (`optran 0 0 1 0 0 0`), so a state that still fails stops the run instead of giving a figure. `measure.dual` also fails a run whose log shows a transient operating point.

| Run (schematic, no mismatch) | Readings | CPU seconds |
|---|---|---|
| `dual_static`, slow_cold | code 512 at 0.533128 V (other channel at 0) and 0.533117 V (at 1023) | 74 |
| `dual_static`, typical | 0.528016 and 0.528010 V | 51 |

At typical the plain `op` and the 27 C solve are the same computation. At slow_cold there is no plain `op` to compare with, so the temperature step was checked against itself: solved from 27 C in one step, code 512 on both channels gave 0.5331170 V, and the 3 us transient fallback, which ends close to but short of the true state, gave 0.5329777 V.

The cost is still about 8 s a state, five to six times the 12 s a run that `dual_static` may take with its 30 mismatch samples at four corners.

`.noise` and `.ac` start from an operating point of their own, which no continuation can reach. `dual_noise` and `dual_buffer_loop` therefore use source stepping at the corner's temperature and stop where it fails. The single channel had the same failure at slow_cold, caused by a false state of the bias block on the gmin path (see dc-convergence-slow-cold.md), and the dual's bias, with its four outputs and the shared enable, is where we would look first.
