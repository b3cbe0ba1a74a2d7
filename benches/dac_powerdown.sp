* dac_powerdown: supply current with EN low, averaged over a transient
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

* EN low: the enable source gives its complement
vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc {vdd}

* Code 512
vcode9 d9_in 0 dc 0
vcode8 d8_in 0 dc {vdd}
vcode7 d7_in 0 dc {vdd}
vcode6 d6_in 0 dc {vdd}
vcode5 d5_in 0 dc {vdd}
vcode4 d4_in 0 dc {vdd}
vcode3 d3_in 0 dc {vdd}
vcode2 d2_in 0 dc {vdd}
vcode1 d1_in 0 dc {vdd}
vcode0 d0_in 0 dc {vdd}

.control
set num_threads=1
save i(vsupply) v(out)
tran 10n 10u 0 100n
meas tran supply_current avg i(vsupply) from=5u to=10u
meas tran out_level max v(out) from=5u to=10u
let powerdown_current_na = -supply_current*1e9
let powerdown_out_mv = out_level*1e3
echo "powerdown_current_na = $&powerdown_current_na"
echo "powerdown_out_mv = $&powerdown_out_mv"
.endc
.end
