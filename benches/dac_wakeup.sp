* dac_wakeup: code 512 after a 1 us supply ramp with EN high, then after EN low from 10 us to 15 us
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd})
venable en_in 0 pwl(0 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)

* Code 512, following the logic supply; the sources give the complement of each bit
vcode9 d9_in 0 dc 0
vcode8 d8_in vdd_logic dc 0
vcode7 d7_in vdd_logic dc 0
vcode6 d6_in vdd_logic dc 0
vcode5 d5_in vdd_logic dc 0
vcode4 d4_in vdd_logic dc 0
vcode3 d3_in vdd_logic dc 0
vcode2 d2_in vdd_logic dc 0
vcode1 d1_in vdd_logic dc 0
vcode0 d0_in vdd_logic dc 0

* At slow_cold the kit's MOS models stall with 'timestep too small' on the quiet d9 pin during
* the supply ramp with the default 1 pA abstol (doc/notes/function-timestep-slow.md).
.option abstol=1e-11 chgtol=1e-15

.control
set num_threads=1
save v(out)
tran 10n 25u 0 100n
echo "edge_supply = 0.95e-06"
echo "edge_disable = 1.00005e-05"
echo "edge_enable = 1.50005e-05"
echo "edge_end = 2.5e-05"
wrdata wakeup.txt v(out)
.endc
.end
