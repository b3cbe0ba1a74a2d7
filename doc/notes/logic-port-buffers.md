# Port buffers of the routed decoder

The first routed decoder kept the stock flow's buffer on every port: 42 buf_1 cells beside 36 cells of logic. In the first clean-clone CI run with it, `dac_static` took 45 CPU-minutes over its 30 samples against 22 with the hand-written decoder, `dac_function` 7.7 minutes a corner against 5.4, and `dac_function` at slow_cold stopped with 'timestep too small; trouble with node d9' at 36 us, so `function_corners` had no figure there.

Cause: every code pin and every select passed through two more stages, each a node that the operating points and the transient must settle. At slow_cold the extra input stage on the quiet d9 pin brought back the stall of doc/notes/function-timestep-slow.md.

Fix: `DONT_BUFFER_PORTS = 1` in `flow/config.mk`. The decoder has 41 cells, the flow still meets the 2 ns bound at both corners, and `dac_function` ran at slow_cold (smallest step 0.949 LSB) and took 6.0 CPU-minutes at typical, `dac_static` 66 CPU-seconds for one operating-point set. Buffers on the inputs alone left the enable output as an `assign` of a buffered net, which the SPICE generator does not take.

Cost: the D[9:7] pins now drive their gates directly, so the switch edges at the 511 to 512 carry spread by 179 and 185 ps at typical (121 and 106 ps with the port buffers) and by 232 and 245 ps at slow (`make skew`). That is about 0.35 LSB of glitch at the carry, which decays within the settling time.
