* dac_settling: full-scale steps 0 to 1023 at 1 us and back at 6 us
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* Every bit together; the sources give the complement of each bit
vstep code_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 6u 0 6.001u {vdd})
vcode9 d9_in code_in dc 0
vcode8 d8_in code_in dc 0
vcode7 d7_in code_in dc 0
vcode6 d6_in code_in dc 0
vcode5 d5_in code_in dc 0
vcode4 d4_in code_in dc 0
vcode3 d3_in code_in dc 0
vcode2 d2_in code_in dc 0
vcode1 d1_in code_in dc 0
vcode0 d0_in code_in dc 0

.control
set num_threads=1
save v(out)
tran 1n 11u 0 5n
echo "edge_rise = 1.0005e-06"
echo "edge_fall = 6.0005e-06"
echo "edge_end = 1.1e-05"
wrdata settling.txt v(out)
.endc
.end
