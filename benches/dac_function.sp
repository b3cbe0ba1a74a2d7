* dac_function: the whole DAC stepped through 30 codes at 500 kS/s from its operating point
.include ../spice/twigdac.spice
.include fixture.spice
.include function_codes.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* At slow the kit's MOS models stall with 'timestep too small' on a quiet pin at the
* 10 us code edge with the default 1 pA abstol. 10 pA is 3e-4 of a ladder LSB current.
.option abstol=1e-11 chgtol=1e-15

.control
set num_threads=1
save v(out)
tran 10n 60u 0 20n
.endc
.end
