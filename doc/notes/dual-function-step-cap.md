# dual_function stalled with a 50 ns step cap

With a maximum step of 50 ns, the `dual_function` transient stopped at typical with 'timestep too small; trouble with node "da9"' at 19.33 us, about 1.33 us after EN_B rose. That is where channel b's wake timer lets its code go, so ten or2 cells, the drivers and every leg of channel b switch at once with no breakpoint of a source nearby, after a quiet stretch in which the simulator had grown its step to the cap. The da9 pin itself is quiet there. The run had used 346 CPU seconds when it stopped (`signoff sim signoff/dual.toml dual_function --corner typical --schematic --samples 0`).

Fix: the bench keeps the single channel's 20 ns cap, with which the whole 34 us sequence runs at typical in 572 CPU seconds and gives a smallest step of 0.970 LSB. A 50 ns cap would have saved at most the quiet stretches (about a fifth of the time points), because most of the points are spent at the code and enable edges.
