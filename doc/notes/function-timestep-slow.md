# dac_function stalled at the slow corner

At slow (ss, 1.08 V, 125 C) the `dac_function` transient stopped with 'timestep too small; trouble with node d9' at the 10 us code edge (codes 4 to 7), and the row had no figure there. The d9 pin is quiet at that edge. The same deck ran at the other three corners, and raising gmin to 1e-11 did not help.

Cause: at 125 C the currents into the quiet pins are a few pA, close to ngspice's default current tolerance abstol of 1 pA, and the kit's MOS models do not settle within it while the neighbouring pins switch.

Fix: the deck sets abstol to 10 pA (3e-4 of the ladder's LSB current) and chgtol to 1e-15. In a scratch run of the first 12 us, a maximum step of 5 ns also got through, at 1.5 times the run time. With the option the whole sequence runs at slow and gives a smallest step of 0.92 LSB in `signoff sim`.
