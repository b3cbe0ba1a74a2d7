# The dual's transient benches found no operating point at slow_cold

At slow_cold, `dual_settling` and `dual_function` stopped before their transients started. For the whole `twigdac_dual` with its fixture, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice's transient fallback then stopped with 'timestep too small' at da9 (`signoff sim signoff/dual.toml dual_settling --corner slow_cold --schematic --samples 0`, 98 CPU seconds to the failure). Both benches have no figure there.

What was tried on that run's `run.sp` (`build/scratch/opsc_*`):

| Change | Result |
|---|---|
| without `.option abstol=1e-11 chgtol=1e-15` | the same three failures |
| `optran 0 0 1 1e-11 1e-9 0` (source stepping, then a 1 ns transient, as in `dual_span`) | source stepping failed, and the 1 ns transient left OUT_A and OUT_B near 24 mV |
| `optran 0 0 0 10n 4u 2u` (a transient with ramped supplies as the operating point) | 'finished successfully', but OUT_A started at 0.123 V (code 0) and OUT_B at 0.484 V (code 512) and were still moving 0.5 us later |

With EN_A high and EN_B low the whole dual fails in the same way. With both ENs low it solves by dynamic gmin stepping in 14 CPU seconds. The shared bias and its four opamps alone solve at slow_cold with one or both ENs high (the powered cases of `dual_startup`), so the false state lies elsewhere, in the cores, drivers or the standby logic. The single channel once failed in the same way, because of a weak branch of the bias core (doc/notes/dc-convergence-slow-cold.md), and it now solves by plain gmin stepping. The next step is to solve the dual at slow_cold with one block at a time replaced by an ideal one, as was done there. A transient bench can't start from one of the fallbacks above, because a victim that is still settling would count as crosstalk.

## What the benches did meanwhile

Until the fix below, `dual_function` solved its operating point with both channels off, raised both ENs at 0.1 us and started its sequence 8 us later. With a 3 us delay, the slow tail of VCMF after the wake (doc/notes/dual-vcmf-filter.md) still took 0.6 LSB off the 511 to 512 step of both channels at slow_cold (0.40 LSB against 1.05 LSB for each channel alone). The delay cost 8 us of transient at every corner. `dual_settling` was tried the same way and still had no figure at slow_cold, because VCMF follows REF slowly after a wake: OUT_B at code 512 was still 28 mV high when the first step came, 3.4 us after EN. The same 8 us delay would have doubled the cost of `dual_settling`, so it kept starting from the operating point and had no figure at slow_cold.

Fix: with the wake timer and the bias changed (doc/notes/dual-gmin-wake-timer.md) the dual solves at slow_cold from zero, so `dual_function` and `dual_settling` both start from the operating point with both channels on, and `dual_function` no longer needs the wake and its 8 us delay.
