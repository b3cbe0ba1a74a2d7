* dual_function: both channels stepping at 500 kS/s, then each alone, with every EN change
.include ../spice/twigdac_dual.spice
.include dual_fixture.spice
.include dual_function_codes.spice
.param vdd=1.2 vref=0.9

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}

* Quiet pins at slow, as in dac_function (doc/notes/function-timestep-slow.md)
.option abstol=1e-11 chgtol=1e-15

.control
set num_threads=1
save v(out_a) v(out_b) v(xdut.vg_a) v(xdut.vp_a) v(xdut.vg_b) v(xdut.vp_b) v(xdut.xstandby.park_a) v(xdut.xstandby.park_b)
tran 10n 28u 0 10n
wrdata function.txt v(out_a) v(out_b)
wrdata wake.txt v(xdut.vg_a) v(xdut.vp_a) v(xdut.xstandby.park_a) v(xdut.vg_b) v(xdut.vp_b) v(xdut.xstandby.park_b)
.endc
.end
