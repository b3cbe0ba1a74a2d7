* twigdac core: R-2R ladder, leg switches, R_F, R_INJ and C_F

.subckt core ref vg dump out vss
+ sum_u1 sum_u2 sum_u3 sum_u4 sum_u5 sum_u6 sum_u7 sum_b6 sum_b5 sum_b4 sum_b3 sum_b2 sum_b1 sum_b0
+ dump_u1 dump_u2 dump_u3 dump_u4 dump_u5 dump_u6 dump_u7 dump_b6 dump_b5 dump_b4 dump_b3 dump_b2 dump_b1 dump_b0
+ term

* Every resistor is one rppd unit. Its length gives 20.0 kOhm at typical with both
* heads included. Each unit is its own instance and draws its own mismatch.

* Unary legs, 8 units each
xr_u1_1 ref u1_1 vss rppd w=1u l=77.575u b=0 m=1
xr_u1_2 u1_1 u1_2 vss rppd w=1u l=77.575u b=0 m=1
xr_u1_3 u1_2 u1_3 vss rppd w=1u l=77.575u b=0 m=1
xr_u1_4 u1_3 u1_4 vss rppd w=1u l=77.575u b=0 m=1
xr_u1_5 u1_4 u1_5 vss rppd w=1u l=77.575u b=0 m=1
xr_u1_6 u1_5 u1_6 vss rppd w=1u l=77.575u b=0 m=1
xr_u1_7 u1_6 u1_7 vss rppd w=1u l=77.575u b=0 m=1
xr_u1_8 u1_7 leg_u1 vss rppd w=1u l=77.575u b=0 m=1

xr_u2_1 ref u2_1 vss rppd w=1u l=77.575u b=0 m=1
xr_u2_2 u2_1 u2_2 vss rppd w=1u l=77.575u b=0 m=1
xr_u2_3 u2_2 u2_3 vss rppd w=1u l=77.575u b=0 m=1
xr_u2_4 u2_3 u2_4 vss rppd w=1u l=77.575u b=0 m=1
xr_u2_5 u2_4 u2_5 vss rppd w=1u l=77.575u b=0 m=1
xr_u2_6 u2_5 u2_6 vss rppd w=1u l=77.575u b=0 m=1
xr_u2_7 u2_6 u2_7 vss rppd w=1u l=77.575u b=0 m=1
xr_u2_8 u2_7 leg_u2 vss rppd w=1u l=77.575u b=0 m=1

xr_u3_1 ref u3_1 vss rppd w=1u l=77.575u b=0 m=1
xr_u3_2 u3_1 u3_2 vss rppd w=1u l=77.575u b=0 m=1
xr_u3_3 u3_2 u3_3 vss rppd w=1u l=77.575u b=0 m=1
xr_u3_4 u3_3 u3_4 vss rppd w=1u l=77.575u b=0 m=1
xr_u3_5 u3_4 u3_5 vss rppd w=1u l=77.575u b=0 m=1
xr_u3_6 u3_5 u3_6 vss rppd w=1u l=77.575u b=0 m=1
xr_u3_7 u3_6 u3_7 vss rppd w=1u l=77.575u b=0 m=1
xr_u3_8 u3_7 leg_u3 vss rppd w=1u l=77.575u b=0 m=1

xr_u4_1 ref u4_1 vss rppd w=1u l=77.575u b=0 m=1
xr_u4_2 u4_1 u4_2 vss rppd w=1u l=77.575u b=0 m=1
xr_u4_3 u4_2 u4_3 vss rppd w=1u l=77.575u b=0 m=1
xr_u4_4 u4_3 u4_4 vss rppd w=1u l=77.575u b=0 m=1
xr_u4_5 u4_4 u4_5 vss rppd w=1u l=77.575u b=0 m=1
xr_u4_6 u4_5 u4_6 vss rppd w=1u l=77.575u b=0 m=1
xr_u4_7 u4_6 u4_7 vss rppd w=1u l=77.575u b=0 m=1
xr_u4_8 u4_7 leg_u4 vss rppd w=1u l=77.575u b=0 m=1

xr_u5_1 ref u5_1 vss rppd w=1u l=77.575u b=0 m=1
xr_u5_2 u5_1 u5_2 vss rppd w=1u l=77.575u b=0 m=1
xr_u5_3 u5_2 u5_3 vss rppd w=1u l=77.575u b=0 m=1
xr_u5_4 u5_3 u5_4 vss rppd w=1u l=77.575u b=0 m=1
xr_u5_5 u5_4 u5_5 vss rppd w=1u l=77.575u b=0 m=1
xr_u5_6 u5_5 u5_6 vss rppd w=1u l=77.575u b=0 m=1
xr_u5_7 u5_6 u5_7 vss rppd w=1u l=77.575u b=0 m=1
xr_u5_8 u5_7 leg_u5 vss rppd w=1u l=77.575u b=0 m=1

xr_u6_1 ref u6_1 vss rppd w=1u l=77.575u b=0 m=1
xr_u6_2 u6_1 u6_2 vss rppd w=1u l=77.575u b=0 m=1
xr_u6_3 u6_2 u6_3 vss rppd w=1u l=77.575u b=0 m=1
xr_u6_4 u6_3 u6_4 vss rppd w=1u l=77.575u b=0 m=1
xr_u6_5 u6_4 u6_5 vss rppd w=1u l=77.575u b=0 m=1
xr_u6_6 u6_5 u6_6 vss rppd w=1u l=77.575u b=0 m=1
xr_u6_7 u6_6 u6_7 vss rppd w=1u l=77.575u b=0 m=1
xr_u6_8 u6_7 leg_u6 vss rppd w=1u l=77.575u b=0 m=1

xr_u7_1 ref u7_1 vss rppd w=1u l=77.575u b=0 m=1
xr_u7_2 u7_1 u7_2 vss rppd w=1u l=77.575u b=0 m=1
xr_u7_3 u7_2 u7_3 vss rppd w=1u l=77.575u b=0 m=1
xr_u7_4 u7_3 u7_4 vss rppd w=1u l=77.575u b=0 m=1
xr_u7_5 u7_4 u7_5 vss rppd w=1u l=77.575u b=0 m=1
xr_u7_6 u7_5 u7_6 vss rppd w=1u l=77.575u b=0 m=1
xr_u7_7 u7_6 u7_7 vss rppd w=1u l=77.575u b=0 m=1
xr_u7_8 u7_7 leg_u7 vss rppd w=1u l=77.575u b=0 m=1

* R-2R input, 4 units
xr_n6_1 ref n6_1 vss rppd w=1u l=77.575u b=0 m=1
xr_n6_2 n6_1 n6_2 vss rppd w=1u l=77.575u b=0 m=1
xr_n6_3 n6_2 n6_3 vss rppd w=1u l=77.575u b=0 m=1
xr_n6_4 n6_3 n6 vss rppd w=1u l=77.575u b=0 m=1

* R-2R legs, 8 units each
xr_b6_1 n6 b6_1 vss rppd w=1u l=77.575u b=0 m=1
xr_b6_2 b6_1 b6_2 vss rppd w=1u l=77.575u b=0 m=1
xr_b6_3 b6_2 b6_3 vss rppd w=1u l=77.575u b=0 m=1
xr_b6_4 b6_3 b6_4 vss rppd w=1u l=77.575u b=0 m=1
xr_b6_5 b6_4 b6_5 vss rppd w=1u l=77.575u b=0 m=1
xr_b6_6 b6_5 b6_6 vss rppd w=1u l=77.575u b=0 m=1
xr_b6_7 b6_6 b6_7 vss rppd w=1u l=77.575u b=0 m=1
xr_b6_8 b6_7 leg_b6 vss rppd w=1u l=77.575u b=0 m=1

xr_b5_1 n5 b5_1 vss rppd w=1u l=77.575u b=0 m=1
xr_b5_2 b5_1 b5_2 vss rppd w=1u l=77.575u b=0 m=1
xr_b5_3 b5_2 b5_3 vss rppd w=1u l=77.575u b=0 m=1
xr_b5_4 b5_3 b5_4 vss rppd w=1u l=77.575u b=0 m=1
xr_b5_5 b5_4 b5_5 vss rppd w=1u l=77.575u b=0 m=1
xr_b5_6 b5_5 b5_6 vss rppd w=1u l=77.575u b=0 m=1
xr_b5_7 b5_6 b5_7 vss rppd w=1u l=77.575u b=0 m=1
xr_b5_8 b5_7 leg_b5 vss rppd w=1u l=77.575u b=0 m=1

xr_b4_1 n4 b4_1 vss rppd w=1u l=77.575u b=0 m=1
xr_b4_2 b4_1 b4_2 vss rppd w=1u l=77.575u b=0 m=1
xr_b4_3 b4_2 b4_3 vss rppd w=1u l=77.575u b=0 m=1
xr_b4_4 b4_3 b4_4 vss rppd w=1u l=77.575u b=0 m=1
xr_b4_5 b4_4 b4_5 vss rppd w=1u l=77.575u b=0 m=1
xr_b4_6 b4_5 b4_6 vss rppd w=1u l=77.575u b=0 m=1
xr_b4_7 b4_6 b4_7 vss rppd w=1u l=77.575u b=0 m=1
xr_b4_8 b4_7 leg_b4 vss rppd w=1u l=77.575u b=0 m=1

xr_b3_1 n3 b3_1 vss rppd w=1u l=77.575u b=0 m=1
xr_b3_2 b3_1 b3_2 vss rppd w=1u l=77.575u b=0 m=1
xr_b3_3 b3_2 b3_3 vss rppd w=1u l=77.575u b=0 m=1
xr_b3_4 b3_3 b3_4 vss rppd w=1u l=77.575u b=0 m=1
xr_b3_5 b3_4 b3_5 vss rppd w=1u l=77.575u b=0 m=1
xr_b3_6 b3_5 b3_6 vss rppd w=1u l=77.575u b=0 m=1
xr_b3_7 b3_6 b3_7 vss rppd w=1u l=77.575u b=0 m=1
xr_b3_8 b3_7 leg_b3 vss rppd w=1u l=77.575u b=0 m=1

xr_b2_1 n2 b2_1 vss rppd w=1u l=77.575u b=0 m=1
xr_b2_2 b2_1 b2_2 vss rppd w=1u l=77.575u b=0 m=1
xr_b2_3 b2_2 b2_3 vss rppd w=1u l=77.575u b=0 m=1
xr_b2_4 b2_3 b2_4 vss rppd w=1u l=77.575u b=0 m=1
xr_b2_5 b2_4 b2_5 vss rppd w=1u l=77.575u b=0 m=1
xr_b2_6 b2_5 b2_6 vss rppd w=1u l=77.575u b=0 m=1
xr_b2_7 b2_6 b2_7 vss rppd w=1u l=77.575u b=0 m=1
xr_b2_8 b2_7 leg_b2 vss rppd w=1u l=77.575u b=0 m=1

xr_b1_1 n1 b1_1 vss rppd w=1u l=77.575u b=0 m=1
xr_b1_2 b1_1 b1_2 vss rppd w=1u l=77.575u b=0 m=1
xr_b1_3 b1_2 b1_3 vss rppd w=1u l=77.575u b=0 m=1
xr_b1_4 b1_3 b1_4 vss rppd w=1u l=77.575u b=0 m=1
xr_b1_5 b1_4 b1_5 vss rppd w=1u l=77.575u b=0 m=1
xr_b1_6 b1_5 b1_6 vss rppd w=1u l=77.575u b=0 m=1
xr_b1_7 b1_6 b1_7 vss rppd w=1u l=77.575u b=0 m=1
xr_b1_8 b1_7 leg_b1 vss rppd w=1u l=77.575u b=0 m=1

xr_b0_1 n0 b0_1 vss rppd w=1u l=77.575u b=0 m=1
xr_b0_2 b0_1 b0_2 vss rppd w=1u l=77.575u b=0 m=1
xr_b0_3 b0_2 b0_3 vss rppd w=1u l=77.575u b=0 m=1
xr_b0_4 b0_3 b0_4 vss rppd w=1u l=77.575u b=0 m=1
xr_b0_5 b0_4 b0_5 vss rppd w=1u l=77.575u b=0 m=1
xr_b0_6 b0_5 b0_6 vss rppd w=1u l=77.575u b=0 m=1
xr_b0_7 b0_6 b0_7 vss rppd w=1u l=77.575u b=0 m=1
xr_b0_8 b0_7 leg_b0 vss rppd w=1u l=77.575u b=0 m=1

* R-2R series arms, 4 units each
xr_n5_1 n6 n5_1 vss rppd w=1u l=77.575u b=0 m=1
xr_n5_2 n5_1 n5_2 vss rppd w=1u l=77.575u b=0 m=1
xr_n5_3 n5_2 n5_3 vss rppd w=1u l=77.575u b=0 m=1
xr_n5_4 n5_3 n5 vss rppd w=1u l=77.575u b=0 m=1

xr_n4_1 n5 n4_1 vss rppd w=1u l=77.575u b=0 m=1
xr_n4_2 n4_1 n4_2 vss rppd w=1u l=77.575u b=0 m=1
xr_n4_3 n4_2 n4_3 vss rppd w=1u l=77.575u b=0 m=1
xr_n4_4 n4_3 n4 vss rppd w=1u l=77.575u b=0 m=1

xr_n3_1 n4 n3_1 vss rppd w=1u l=77.575u b=0 m=1
xr_n3_2 n3_1 n3_2 vss rppd w=1u l=77.575u b=0 m=1
xr_n3_3 n3_2 n3_3 vss rppd w=1u l=77.575u b=0 m=1
xr_n3_4 n3_3 n3 vss rppd w=1u l=77.575u b=0 m=1

xr_n2_1 n3 n2_1 vss rppd w=1u l=77.575u b=0 m=1
xr_n2_2 n2_1 n2_2 vss rppd w=1u l=77.575u b=0 m=1
xr_n2_3 n2_2 n2_3 vss rppd w=1u l=77.575u b=0 m=1
xr_n2_4 n2_3 n2 vss rppd w=1u l=77.575u b=0 m=1

xr_n1_1 n2 n1_1 vss rppd w=1u l=77.575u b=0 m=1
xr_n1_2 n1_1 n1_2 vss rppd w=1u l=77.575u b=0 m=1
xr_n1_3 n1_2 n1_3 vss rppd w=1u l=77.575u b=0 m=1
xr_n1_4 n1_3 n1 vss rppd w=1u l=77.575u b=0 m=1

xr_n0_1 n1 n0_1 vss rppd w=1u l=77.575u b=0 m=1
xr_n0_2 n0_1 n0_2 vss rppd w=1u l=77.575u b=0 m=1
xr_n0_3 n0_2 n0_3 vss rppd w=1u l=77.575u b=0 m=1
xr_n0_4 n0_3 n0 vss rppd w=1u l=77.575u b=0 m=1

* Termination, 8 units
xr_term_1 n0 term_1 vss rppd w=1u l=77.575u b=0 m=1
xr_term_2 term_1 term_2 vss rppd w=1u l=77.575u b=0 m=1
xr_term_3 term_2 term_3 vss rppd w=1u l=77.575u b=0 m=1
xr_term_4 term_3 term_4 vss rppd w=1u l=77.575u b=0 m=1
xr_term_5 term_4 term_5 vss rppd w=1u l=77.575u b=0 m=1
xr_term_6 term_5 term_6 vss rppd w=1u l=77.575u b=0 m=1
xr_term_7 term_6 term_7 vss rppd w=1u l=77.575u b=0 m=1
xr_term_8 term_7 leg_term vss rppd w=1u l=77.575u b=0 m=1

* Leg switches
* One size for every leg, 89 Ohm at ss, 125 C, 1.08 V (0.06 % of a leg). A wider switch
* is not better: an on switch leaks 0.16 nA (typical) to 0.9 nA (fast) from its gate
* into VG or DUMP, and that already costs 0.03 to 0.17 LSB at a major carry.
xm_sum_u1 leg_u1 sum_u1 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_u1 leg_u1 dump_u1 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_u2 leg_u2 sum_u2 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_u2 leg_u2 dump_u2 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_u3 leg_u3 sum_u3 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_u3 leg_u3 dump_u3 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_u4 leg_u4 sum_u4 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_u4 leg_u4 dump_u4 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_u5 leg_u5 sum_u5 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_u5 leg_u5 dump_u5 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_u6 leg_u6 sum_u6 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_u6 leg_u6 dump_u6 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_u7 leg_u7 sum_u7 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_u7 leg_u7 dump_u7 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_b6 leg_b6 sum_b6 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_b6 leg_b6 dump_b6 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_b5 leg_b5 sum_b5 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_b5 leg_b5 dump_b5 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_b4 leg_b4 sum_b4 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_b4 leg_b4 dump_b4 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_b3 leg_b3 sum_b3 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_b3 leg_b3 dump_b3 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_b2 leg_b2 sum_b2 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_b2 leg_b2 dump_b2 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_b1 leg_b1 sum_b1 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_b1 leg_b1 dump_b1 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_sum_b0 leg_b0 sum_b0 vg vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm_dump_b0 leg_b0 dump_b0 dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* Charge dummies
* Each leg has a switch on VG driven by its dump gate and one on DUMP driven by its sum gate,
* with drain and source on the same node, so every gate edge at a switch meets the opposite
* edge at a dummy on the same node and the charge of the moving legs stays off OUT. A dummy
* takes all its charge from one node, so it is about half a switch. 11 um rather than 10 um,
* because the extracted dummies at 10 um left 7 fC at a carry (doc/notes/carry-glitch.md).
* The gate leakage into VG and DUMP no longer depends on the code either.
xm_dummy_vg_u1 vg dump_u1 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_u1 dump sum_u1 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_u2 vg dump_u2 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_u2 dump sum_u2 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_u3 vg dump_u3 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_u3 dump sum_u3 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_u4 vg dump_u4 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_u4 dump sum_u4 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_u5 vg dump_u5 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_u5 dump sum_u5 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_u6 vg dump_u6 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_u6 dump sum_u6 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_u7 vg dump_u7 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_u7 dump sum_u7 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_b6 vg dump_b6 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_b6 dump sum_b6 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_b5 vg dump_b5 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_b5 dump sum_b5 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_b4 vg dump_b4 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_b4 dump sum_b4 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_b3 vg dump_b3 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_b3 dump sum_b3 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_b2 vg dump_b2 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_b2 dump sum_b2 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_b1 vg dump_b1 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_b1 dump sum_b1 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_vg_b0 vg dump_b0 vg vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u
xm_dummy_dump_b0 dump sum_b0 dump vss sg13_lv_nmos w=11u l=0.13u ng=2 ad=2.09p as=3.74p pd=11.76u ps=23.36u

* Termination switch, a copy of the leg switch
xm_term leg_term term dump vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* R_F, 1 + 2/9 units (24.4 kOhm)
xr_f_1 vg f_1 vss rppd w=1u l=77.575u b=0 m=1
xr_f_2 f_1 out vss rppd w=1u l=77.575u b=0 m=1
xr_f_3 f_1 out vss rppd w=1u l=77.575u b=0 m=1
xr_f_4 f_1 out vss rppd w=1u l=77.575u b=0 m=1
xr_f_5 f_1 out vss rppd w=1u l=77.575u b=0 m=1
xr_f_6 f_1 f_2 vss rppd w=1u l=77.575u b=0 m=1
xr_f_7 f_2 out vss rppd w=1u l=77.575u b=0 m=1

* R_INJ, 7/15 unit (9.33 kOhm)
xr_inj_a vg vss vss rppd w=1u l=77.575u b=0 m=1
xr_inj_b vg vss vss rppd w=1u l=77.575u b=0 m=1
xr_inj_1 vg inj_1 vss rppd w=1u l=77.575u b=0 m=1
xr_inj_2 inj_1 inj_2 vss rppd w=1u l=77.575u b=0 m=1
xr_inj_3 inj_2 inj_3 vss rppd w=1u l=77.575u b=0 m=1
xr_inj_4 inj_3 inj_4 vss rppd w=1u l=77.575u b=0 m=1
xr_inj_5 inj_4 inj_5 vss rppd w=1u l=77.575u b=0 m=1
xr_inj_6 inj_5 inj_6 vss rppd w=1u l=77.575u b=0 m=1
xr_inj_7 inj_6 vss vss rppd w=1u l=77.575u b=0 m=1

* C_F across R_F. It is a single device because the phase margin bench sets its value.
xc_f vg out cap_cmim w=25.9u l=25.9u m=1 $ 1.0 pF, balances the VG capacitance for 65 deg at fast

.ends core
