# DC operating point did not converge at slow_cold

At slow_cold (ss, 1.08 V, -40 C, passives wcs) ngspice found no DC operating point for the whole DAC. Dynamic gmin stepping, true gmin stepping and source stepping failed, with singular-matrix warnings on ladder nodes, and the transient fallback then stopped with 'timestep too small'. Every bench that starts from an operating point (dac_function, dac_span, dac_noise, dac_settling, buffer_loop, dac_power) failed there, while a power-up transient from zero supply settled normally (dac_wakeup). The bias block alone converged, and so did the whole DAC with the bias replaced by two ideal sinks. The options itl1, gminsteps, srcsteps, rshunt, gmin, abstol, vntol, KLU and nodesets on the main nets did not help.

Cause: gmin stepping followed a false state of the bias block. The cascode-gate branch (XMPC into the two stacked diodes) ran at half the unit current and was the weakest node of the beta-multiplier loop. With a shunt of 1.5e-7 S or more on every node, the cascode gate could sit near 0.15 V with the wide side cut off and the start-up idle. That false branch ends at 1.4665e-7 S, exactly where the stepping stalled at -40 C, and it reaches lower shunts the colder the corner, so only slow_cold walked into it.

Fix: the branch runs at the full unit current. XMPC is 16 um / 4 um like XMPA, and each stacked diode is two devices of its old size, so both keep their current density and the cascode gate its voltage. It costs about 2.5 uA of supply current at typical. Every operating point of the whole DAC now converges by plain gmin stepping at all four corners, without nodesets, and `bias_startup` still shows the bias leaving its dead state at every corner (0.39 us at slow_cold in `signoff sim`).
