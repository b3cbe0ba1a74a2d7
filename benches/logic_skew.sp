* logic_skew: switch drivers alone through the 511 to 512 carry and back, spread of the switch gate edges
.include ../spice/decoder.spice
.include ../spice/drivers.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en
+ sum_u1 sum_u2 sum_u3 sum_u4 sum_u5 sum_u6 sum_u7 sum_b6 sum_b5 sum_b4 sum_b3 sum_b2 sum_b1 sum_b0
+ dump_u1 dump_u2 dump_u3 dump_u4 dump_u5 dump_u6 dump_u7 dump_b6 dump_b5 dump_b4 dump_b3 dump_b2 dump_b1 dump_b0
+ term vdd 0 drivers

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* Switch gates of the core, 25 fF each besides the rail estimate inside drivers
cgate_sum_u4 sum_u4 0 25f
cgate_dump_u4 dump_u4 0 25f
cgate_sum_b6 sum_b6 0 25f
cgate_dump_b6 dump_b6 0 25f
cgate_sum_b5 sum_b5 0 25f
cgate_dump_b5 dump_b5 0 25f
cgate_sum_b4 sum_b4 0 25f
cgate_dump_b4 dump_b4 0 25f
cgate_sum_b3 sum_b3 0 25f
cgate_dump_b3 dump_b3 0 25f
cgate_sum_b2 sum_b2 0 25f
cgate_dump_b2 dump_b2 0 25f
cgate_sum_b1 sum_b1 0 25f
cgate_dump_b1 dump_b1 0 25f
cgate_sum_b0 sum_b0 0 25f
cgate_dump_b0 dump_b0 0 25f

* Code 511, 512 from 5 ns, 511 again from 25 ns; each source gives the complement of its bit
vcode9 d9_in 0 pwl(0 {vdd} 5n {vdd} 6n 0 25n 0 26n {vdd})
vcode8 d8_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode7 d7_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode6 d6_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode5 d5_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode4 d4_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode3 d3_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode2 d2_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode1 d1_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vcode0 d0_in 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)

.control
set num_threads=1
save vdd sum_u4 dump_u4 sum_b6 dump_b6 sum_b5 dump_b5 sum_b4 dump_b4 sum_b3 dump_b3 sum_b2 dump_b2 sum_b1 dump_b1 sum_b0 dump_b0
tran 5p 40n 0 20p
let half = v(vdd)[0] / 2

* Turn-on edges: u4 to DUMP and the binary legs to SUM, then the reverse
meas tran up_u4 when v(dump_u4)=$&half rise=1 from=5n to=25n
meas tran down_u4 when v(sum_u4)=$&half rise=1 from=25n
foreach leg b6 b5 b4 b3 b2 b1 b0
  meas tran up_$leg when v(sum_$leg)=$&half rise=1 from=5n to=25n
  meas tran down_$leg when v(dump_$leg)=$&half rise=1 from=25n
end

compose up values up_u4 up_b6 up_b5 up_b4 up_b3 up_b2 up_b1 up_b0
compose down values down_u4 down_b6 down_b5 down_b4 down_b3 down_b2 down_b1 down_b0
let skew_up_ps = (vecmax(up) - vecmin(up)) * 1e12
let skew_down_ps = (vecmax(down) - vecmin(down)) * 1e12
let delay_up_ps = (up_u4 - 5.5n) * 1e12
echo "skew_up_ps = $&skew_up_ps"
echo "skew_down_ps = $&skew_down_ps"
echo "delay_up_ps = $&delay_up_ps"
.endc
.end
