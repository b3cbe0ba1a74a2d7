* dac_carry: glitch of OUT at the 511/512 and 767/768 carries, both directions
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* Codes 512, 511 at 0.2 us, 512 at 0.7 us, 768 at 1.2 us, 767 at 2 us and 768 at 2.5 us.
* The sources give the complement of each bit, with 1 ns edges.
vcode9 d9_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.7u {vdd} 0.701u 0)
vcode8 d8_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 1.2u {vdd} 1.201u 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0)
vcode7 d7_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})
vcode6 d6_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})
vcode5 d5_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})
vcode4 d4_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})
vcode3 d3_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})
vcode2 d2_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})
vcode1 d1_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})
vcode0 d0_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.7u 0 0.701u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd})

* A quiet pin stalls the kit's MOS models with 'timestep too small' at the 2.5 us edge with the
* default 1 pA abstol, as in dac_function (doc/notes/function-timestep-slow.md).
.option abstol=1e-11 chgtol=1e-15

* After its first nanoseconds the glitch is smooth, so a 20 ns maximum step keeps its peak within 0.01 LSB.
.control
set num_threads=1
save v(out)
tran 2n 3u 0 20n
echo "carry_c512_c511 = 0.2005e-06"
echo "carry_c511_c512 = 0.7005e-06"
echo "carry_c512_c768 = 1.2005e-06"
echo "carry_c768_c767 = 2.0005e-06"
echo "carry_c767_c768 = 2.5005e-06"
echo "carry_end = 3e-06"
wrdata carry.txt v(out)
.endc
.end
