# dac_carry stalled at typical on the redrawn core

In the clean-clone CI run of fbaae20, `dac_carry` stopped at typical with 'timestep too small; trouble with node "d9"' at 2.5003 us, just after the 768 to 767 edge, and the two carry rows had no figure there. The d9 pin is quiet at that edge. The deck was the only whole-DAC transient without the 10 pA abstol that `dac_function` got for the same stall (doc/notes/function-timestep-slow.md), and the redrawn core and the slower OUT pull-down of the opamp changed the step sequence enough to reach it.

Fix: the deck sets `abstol=1e-11 chgtol=1e-15` like the other transients. `signoff sim signoff/twigdac.toml dac_carry --samples 0` then gave 1.19 LSB and 0.082 nV s at typical and 1.44 LSB and 0.104 nV s at fast, within 0.02 LSB of the last CI figures on the old core.
