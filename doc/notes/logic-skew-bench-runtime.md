# Skew bench took 8 CPU-minutes

The first `logic_skew` deck ran the drivers for 220 ns with a 5 ps maximum step, which took 8 CPU-minutes at typical for about 1,000 transistors.

Cause: the maximum step, not the circuit, set the number of time points, and most of the window was idle.

Fix: the carry and its reverse at 5 ns and 25 ns in a 40 ns window with a 20 ps maximum step. The run takes 30 to 50 s, and the hand-written drivers gave 30.2 ps and 45.1 ps against 29.9 ps and 43.0 ps from the long run.
