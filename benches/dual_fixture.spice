* Dual bench fixture: pin drivers, reference and loads around the two-channel DAC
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
+ en_a en_b ref out_a out_b vdd 0 twigdac_dual
