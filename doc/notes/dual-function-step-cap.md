# dual_function stalled with a 50 ns step cap

With a maximum step of 50 ns, the `dual_function` transient stopped at typical with 'timestep too small; trouble with node "da9"' at 19.33 us, about 1.33 us after EN_B rose. That is where channel b's wake timer lets its code go, so ten or2 cells, the drivers and every leg of channel b switch at once with no breakpoint of a source nearby, after a quiet stretch in which the simulator had grown its step to the cap. The da9 pin itself is quiet there. The run had used 346 CPU seconds when it stopped (`signoff sim signoff/dual.toml dual_function --corner typical --schematic --samples 0`).

The single channel's 20 ns cap got through the sequence at typical, slow and fast (572, 411 and 641 CPU seconds, smallest steps 0.970, 0.977 and 0.890 LSB). Once the bench woke both channels from power-down first (doc/notes/dual-operating-point-slow-cold.md), the same stall came back with 20 ns at the last wake, 1.33 us after EN_A rose at typical (35.33 us) and 2.1 us after it at slow_cold (36.12 us).

Fix: the cap is 10 ns. The slow_cold sequence then ran to its end in 668 CPU seconds. The codes sampled with each channel alone at typical moved by at most 3.5 uV (0.005 LSB) between the 20 ns and the 10 ns run (for example code 512 of channel a, 0.5280537 and 0.5280572 V). A larger cap saves little anyway, because most of the time points are spent at the code and enable edges.

The 10 ns cap is not a full fix. With it the bench ran at typical (714 CPU seconds) and slow_cold (716), but at fast it stopped the same way at 12.0003 us, just after both channels stepped to code 511, after 199 CPU seconds (`signoff sim signoff/dual.toml dual_function --corner fast --schematic --samples 0`). Still open: the next thing to try is the single channel's remedy list (gear with a tighter reltol is fixed by the configuration, so pin edges slower than 1 ns or a larger chgtol are the candidates).

Since the operating point converges at every corner (doc/notes/dual-gmin-wake-timer.md), the bench starts from it again with the 20 ns cap and runs a 28 us sequence with codes 511 and 512 in each state.

On the extracted core in the clean-clone CI run of fbaae20 that 28 us sequence stalled at slow_cold with 'timestep too small; trouble with node "db7"' at 6.1 us, 0.1 us after a code edge of channel b while it was parked behind the forcing gates; `dual_settling` stalled the same way at typical at 2.5 us with its 20 ns cap (schematic, `signoff sim`). Fix: the sequence no longer changes a parked channel's code, and both benches run with a 10 ns cap. In the CI run of 18225fa both gave figures at all four corners, `dual_function` at 11 CPU-minutes a corner at slow_cold.
