* dual_settling: full-scale steps of each channel in turn, the other at code 512
.include ../spice/twigdac_dual.spice
.include dual_fixture.spice
.include dual_settling_codes.spice
.param vdd=1.2 vref=0.9

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}

* Quiet pins at slow, as in dac_function (doc/notes/function-timestep-slow.md)
.option abstol=1e-11 chgtol=1e-15

.control
set num_threads=1
save v(out_a) v(out_b)
tran 1n 10u 0 10n
wrdata settling.txt v(out_a) v(out_b)
.endc
.end
