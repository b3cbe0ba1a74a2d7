* DC code and enable sources of the dual benches: both channels enabled at code 0 until altered,
* each source the complement of its pin
vcode_a9 da9_in 0 dc {vdd}
vcode_a8 da8_in 0 dc {vdd}
vcode_a7 da7_in 0 dc {vdd}
vcode_a6 da6_in 0 dc {vdd}
vcode_a5 da5_in 0 dc {vdd}
vcode_a4 da4_in 0 dc {vdd}
vcode_a3 da3_in 0 dc {vdd}
vcode_a2 da2_in 0 dc {vdd}
vcode_a1 da1_in 0 dc {vdd}
vcode_a0 da0_in 0 dc {vdd}
vcode_b9 db9_in 0 dc {vdd}
vcode_b8 db8_in 0 dc {vdd}
vcode_b7 db7_in 0 dc {vdd}
vcode_b6 db6_in 0 dc {vdd}
vcode_b5 db5_in 0 dc {vdd}
vcode_b4 db4_in 0 dc {vdd}
vcode_b3 db3_in 0 dc {vdd}
vcode_b2 db2_in 0 dc {vdd}
vcode_b1 db1_in 0 dc {vdd}
vcode_b0 db0_in 0 dc {vdd}
venable_a en_a_in 0 dc 0
venable_b en_b_in 0 dc 0
