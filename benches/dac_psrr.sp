* dac_psrr: supply rejection at code 512, from VDD to OUT
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

* The pin drivers keep a quiet supply of their own, so only the DAC's VDD carries the ripple
vsupply vdd 0 dc {vdd} ac 1
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* Code 512: the sources give the complement of each bit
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
save v(out)
ac dec 10 100 1meg

* Rejection as a positive figure: supply ripple over the ripple at OUT
let rejection = -db(v(out))
meas ac psrr_1khz_db find rejection at=1e3
meas ac psrr_10khz_db find rejection at=1e4
meas ac psrr_100khz_db find rejection at=1e5
meas ac psrr_1mhz_db find rejection at=1e6
.endc
.end
