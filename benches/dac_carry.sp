* dac_carry: glitch of OUT at the 511/512 and 767/768 carries, both directions
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* Codes 512, 511 at 0.2 us, 512 at 1 us, 768 at 1.8 us, 767 at 2.8 us and 768 at 3.6 us.
* The sources give the complement of each bit, with 1 ns edges.
vcode9 d9_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 1u {vdd} 1.001u 0)
vcode8 d8_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 1.8u {vdd} 1.801u 0 2.8u 0 2.801u {vdd} 3.6u {vdd} 3.601u 0)
vcode7 d7_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})
vcode6 d6_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})
vcode5 d5_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})
vcode4 d4_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})
vcode3 d3_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})
vcode2 d2_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})
vcode1 d1_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})
vcode0 d0_in 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd} 2.8u {vdd} 2.801u 0 3.6u 0 3.601u {vdd})

* The glitch is smooth after its first nanoseconds, so OUT is taken at 10 ns at most.
.control
set num_threads=1
save v(out)
tran 2n 4.4u 0 10n
echo "carry_c512_c511 = 0.2005e-06"
echo "carry_c511_c512 = 1.0005e-06"
echo "carry_c512_c768 = 1.8005e-06"
echo "carry_c768_c767 = 2.8005e-06"
echo "carry_c767_c768 = 3.6005e-06"
echo "carry_end = 4.4e-06"
wrdata carry.txt v(out)
.endc
.end
