* dual_buffer_loop: loop gain of each channel's opamp B at codes 0 and 1023, probed between its output and VP
.include ../spice/twigdac_dual.spice
.include dual_loop_cut.spice
.include dual_codes.spice
.param vdd=1.2 vref=0.9

* The fixture of the other dual benches, around the cut copy
* Code and enable pins through kit inverters
xinv_da9 da9 da9_in vdd_logic 0 sg13g2_inv_1
xinv_da8 da8 da8_in vdd_logic 0 sg13g2_inv_1
xinv_da7 da7 da7_in vdd_logic 0 sg13g2_inv_1
xinv_da6 da6 da6_in vdd_logic 0 sg13g2_inv_1
xinv_da5 da5 da5_in vdd_logic 0 sg13g2_inv_1
xinv_da4 da4 da4_in vdd_logic 0 sg13g2_inv_1
xinv_da3 da3 da3_in vdd_logic 0 sg13g2_inv_1
xinv_da2 da2 da2_in vdd_logic 0 sg13g2_inv_1
xinv_da1 da1 da1_in vdd_logic 0 sg13g2_inv_1
xinv_da0 da0 da0_in vdd_logic 0 sg13g2_inv_1
xinv_db9 db9 db9_in vdd_logic 0 sg13g2_inv_1
xinv_db8 db8 db8_in vdd_logic 0 sg13g2_inv_1
xinv_db7 db7 db7_in vdd_logic 0 sg13g2_inv_1
xinv_db6 db6 db6_in vdd_logic 0 sg13g2_inv_1
xinv_db5 db5 db5_in vdd_logic 0 sg13g2_inv_1
xinv_db4 db4 db4_in vdd_logic 0 sg13g2_inv_1
xinv_db3 db3 db3_in vdd_logic 0 sg13g2_inv_1
xinv_db2 db2 db2_in vdd_logic 0 sg13g2_inv_1
xinv_db1 db1 db1_in vdd_logic 0 sg13g2_inv_1
xinv_db0 db0 db0_in vdd_logic 0 sg13g2_inv_1
xinv_en_a en_a en_a_in vdd_logic 0 sg13g2_inv_1
xinv_en_b en_b en_b_in vdd_logic 0 sg13g2_inv_1

* Reference through 1 kOhm, shared by both ladders and the divider
vref ref_source 0 dc {vref}
rref ref_source ref 1k

* Output loads
cload_a out_a 0 20p
rload_a out_a 0 50k
cload_b out_b 0 20p
rload_b out_b 0 50k
xdut da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ en_a en_b ref out_a out_b vdd 0 vp_a vp_a_drive vp_b vp_b_drive twigdac_dual_cut

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}

* Double-injection probes: zero volts and zero amperes at the operating point
vprobe_a vp_a vp_a_drive dc 0 ac 0
iprobe_a 0 vp_a_drive dc 0 ac 0
vprobe_b vp_b vp_b_drive dc 0 ac 0
iprobe_b 0 vp_b_drive dc 0 ac 0

.control
set num_threads=1
let supply = @vsupply[dc]
set level = "$&supply"
* No transient fallback, so that a failed operating point stops the run rather than leaving
* a false state
optran 1 1 1 0 0 0

* Code 0 leaves B's output stage the least current, code 1023 dumps the whole ladder current
foreach code 0 1023
  if $code = 1023
    foreach bit 0 1 2 3 4 5 6 7 8 9
      alter vcode_a$bit dc = 0
      alter vcode_b$bit dc = 0
    end
  end
  foreach channel a b
    alter vprobe_$channel acmag = 1
    ac dec 20 100 1g
    wrdata loop_{$channel}_c{$code}_v.txt v(vp_{$channel}_drive)
    alter vprobe_$channel acmag = 0
    alter iprobe_$channel acmag = 1
    ac dec 20 100 1g
    wrdata loop_{$channel}_c{$code}_i.txt i(vprobe_$channel)
    alter iprobe_$channel acmag = 0
    destroy all
  end
end
.endc
.end
