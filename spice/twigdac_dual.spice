* twigdac_dual top cell: two channels sharing the bias and the common-mode divider
.include opamp.spice
.include core.spice
.include drivers.spice
.include bias.spice
.include cmdiv.spice

.subckt twigdac_dual da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ en_a en_b ref out_a out_b vdd vss

* Standby and wake timers
xstandby da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 en_a en_b
+ code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+ code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 vdd vss standby

* Channel a
xdrivers_a code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0 either
+ sum_a_u1 sum_a_u2 sum_a_u3 sum_a_u4 sum_a_u5 sum_a_u6 sum_a_u7 sum_a_b6 sum_a_b5 sum_a_b4 sum_a_b3 sum_a_b2 sum_a_b1 sum_a_b0
+ dump_a_u1 dump_a_u2 dump_a_u3 dump_a_u4 dump_a_u5 dump_a_u6 dump_a_u7 dump_a_b6 dump_a_b5 dump_a_b4 dump_a_b3 dump_a_b2 dump_a_b1 dump_a_b0
+ term_a vdd vss drivers
xcore_a ref vg_a vp_a out_a vss
+ sum_a_u1 sum_a_u2 sum_a_u3 sum_a_u4 sum_a_u5 sum_a_u6 sum_a_u7 sum_a_b6 sum_a_b5 sum_a_b4 sum_a_b3 sum_a_b2 sum_a_b1 sum_a_b0
+ dump_a_u1 dump_a_u2 dump_a_u3 dump_a_u4 dump_a_u5 dump_a_u6 dump_a_u7 dump_a_b6 dump_a_b5 dump_a_b4 dump_a_b3 dump_a_b2 dump_a_b1 dump_a_b0
+ term_a core
xa_a vp_a vg_a out_a ibias_a_a en_a vdd vss opamp
xb_a vcmf vp_a vp_a ibias_b_a either vdd vss opamp

* Channel b
xdrivers_b code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 either
+ sum_b_u1 sum_b_u2 sum_b_u3 sum_b_u4 sum_b_u5 sum_b_u6 sum_b_u7 sum_b_b6 sum_b_b5 sum_b_b4 sum_b_b3 sum_b_b2 sum_b_b1 sum_b_b0
+ dump_b_u1 dump_b_u2 dump_b_u3 dump_b_u4 dump_b_u5 dump_b_u6 dump_b_u7 dump_b_b6 dump_b_b5 dump_b_b4 dump_b_b3 dump_b_b2 dump_b_b1 dump_b_b0
+ term_b vdd vss drivers
xcore_b ref vg_b vp_b out_b vss
+ sum_b_u1 sum_b_u2 sum_b_u3 sum_b_u4 sum_b_u5 sum_b_u6 sum_b_u7 sum_b_b6 sum_b_b5 sum_b_b4 sum_b_b3 sum_b_b2 sum_b_b1 sum_b_b0
+ dump_b_u1 dump_b_u2 dump_b_u3 dump_b_u4 dump_b_u5 dump_b_u6 dump_b_u7 dump_b_b6 dump_b_b5 dump_b_b4 dump_b_b3 dump_b_b2 dump_b_b1 dump_b_b0
+ term_b core
xa_b vp_b vg_b out_b ibias_a_b en_b vdd vss opamp
xb_b vcmf vp_b vp_b ibias_b_b either vdd vss opamp

* Shared bias, divider and filter
xbias ibias_a_a ibias_b_a ibias_a_b ibias_b_b either en_a en_b vdd vss bias_dual
xcmdiv ref vcmf vss cmdiv
* Filter capacitor, 125 pF beside the divider's 10 pF, sized from dual_settling. A full-scale step
* of one channel reaches the other through B's input pair and VCMF: at typical 1.7 LSB (rising
* step) and 0.59 nV s with 41 pF in all, 0.56 LSB and 0.40 nV s with 135 pF. The corner from REF
* stays above 100 kHz (about 118 kHz at slow), but a wake from power-down takes about 7 us
* (doc/notes/dual-vcmf-filter.md). The PCell stops at 8 pF, hence four units a device.
xc_vcmf_1 vcmf vss cap_cmim w=72u l=72u m=4 $ 31 pF
xc_vcmf_2 vcmf vss cap_cmim w=72u l=72u m=4 $ 31 pF
xc_vcmf_3 vcmf vss cap_cmim w=72u l=72u m=4 $ 31 pF
xc_vcmf_4 vcmf vss cap_cmim w=72u l=72u m=4 $ 31 pF

* Estimated wire loads
xwire_vg_a vg_a vss cparasitic c=40f
xwire_vp_a vp_a vss cparasitic c=60f
xwire_out_a out_a vss cparasitic c=30f
xwire_vg_b vg_b vss cparasitic c=40f
xwire_vp_b vp_b vss cparasitic c=60f
xwire_out_b out_b vss cparasitic c=30f
xwire_ref ref vss cparasitic c=120f
xwire_vcmf vcmf vss cparasitic c=80f

.ends twigdac_dual
