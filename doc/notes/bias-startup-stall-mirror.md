# bias_startup stalled at slow_cold with the 56u/7u opamp mirror

With the opamp's mirror at 56u/7u (8 fingers of 7 um) for the 40 uA tail, `bias_startup` at slow_cold stopped with 'timestep too small; trouble with node ref' and gave no figure. The 1 us supply ramp stopped near 1.34 us and the 100 us ramp near 39.2 us, which is VDD of about 0.36 V and 0.41 V. The EN case ran. The other three corners ran. Every input pair we tried with this mirror (800u, 900u, 1000u and 1200u wide, Miller capacitor 6.9 or 7.8 pF, two capacitors in parallel) stopped at one ramp or the other.

Cause: it is the simulator's step control, not an event in the circuit. The same netlist with the 1 us ramp ran through with a 2 ns maximum step, and all node voltages around the stall moved smoothly, with the decoder and drivers just starting to resolve. The bench allows 100 ns steps there. Which sizes stall could only be found by trying them.

Fix: the mirror is 48u/6u (8 fingers of 6 um), at the same W/L of 8, so its VGS and XMdriver's operating point are unchanged. All three cases then ran at all four corners (0.23, 0.40, 0.25 and 0.38 us at typical, slow, fast and slow_cold). With the original 28u/7u mirror and the rest of the new opamp, all three cases ran as well.

Note that the result still depends on the netlist, so a change in any block on VDD can bring the stall back. Runs: `signoff sim signoff/twigdac.toml bias_startup --corner slow_cold` on the extracted core, then copies of its run folder with one device changed.

The stall came back once the charge dummies and the gate resistors of the carry fix were merged with this opamp: the 100 us ramp stopped at 39.1 us at slow_cold (VDD about 0.41 V), while the 1 us ramp and the EN case ran. In a copy of that run folder, the 100 us case ran through with a maximum step of 100 ns (73 CPU-s) and of 50 ns (113 CPU-s), and gave the same figure. The bench now allows at most 100 ns on the slow ramp as on the other two cases, instead of 500 ns. That is the fix at the right place: the mirror's 48u/6u is kept for its W/L of 8, and no device is sized to dodge the stall any more. The 1 us ramp case ran with 100 ns steps here, but with the 56u/7u mirror it stalled at 100 ns too, so a later change on VDD can still bring a stall back. Runs: `signoff sim signoff/twigdac.toml bias_startup --corner slow_cold` on the merged tree, then copies of its run folder with `maxstep` changed.
