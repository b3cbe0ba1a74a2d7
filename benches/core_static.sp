* core_static: the core's current into VG at both ends and both sides of every major carry
.param vdd=1.2 vref=0.9

xcore ref vg dump out 0
+ sum_u1 sum_u2 sum_u3 sum_u4 sum_u5 sum_u6 sum_u7 sum_b6 sum_b5 sum_b4 sum_b3 sum_b2 sum_b1 sum_b0
+ dump_u1 dump_u2 dump_u3 dump_u4 dump_u5 dump_u6 dump_u7 dump_b6 dump_b5 dump_b4 dump_b3 dump_b2 dump_b1 dump_b0
+ term core

* Supply and reference through 1 kOhm
vsupply vdd 0 dc {vdd}
vref ref_source 0 dc {vref}
rref ref_source ref 1k

* VG, DUMP and OUT held at the common mode
* OUT at VG's level leaves R_F without current, so the source at VG sees the ladder
* less the constant R_INJ current.
vvg vg 0 dc 0.25
vdump dump 0 dc 0.25
vout out 0 dc 0.25

* Switch gates through kit inverters, inputs at the complement
xgate_term term term_in vdd 0 sg13g2_inv_2
vterm term_in 0 dc 0
xgate_sum_u1 sum_u1 sum_u1_in vdd 0 sg13g2_inv_2
xgate_dump_u1 dump_u1 dump_u1_in vdd 0 sg13g2_inv_2
vsum_u1 sum_u1_in 0 dc 0
vdump_u1 dump_u1_in 0 dc {vdd}
xgate_sum_u2 sum_u2 sum_u2_in vdd 0 sg13g2_inv_2
xgate_dump_u2 dump_u2 dump_u2_in vdd 0 sg13g2_inv_2
vsum_u2 sum_u2_in 0 dc 0
vdump_u2 dump_u2_in 0 dc {vdd}
xgate_sum_u3 sum_u3 sum_u3_in vdd 0 sg13g2_inv_2
xgate_dump_u3 dump_u3 dump_u3_in vdd 0 sg13g2_inv_2
vsum_u3 sum_u3_in 0 dc 0
vdump_u3 dump_u3_in 0 dc {vdd}
xgate_sum_u4 sum_u4 sum_u4_in vdd 0 sg13g2_inv_2
xgate_dump_u4 dump_u4 dump_u4_in vdd 0 sg13g2_inv_2
vsum_u4 sum_u4_in 0 dc 0
vdump_u4 dump_u4_in 0 dc {vdd}
xgate_sum_u5 sum_u5 sum_u5_in vdd 0 sg13g2_inv_2
xgate_dump_u5 dump_u5 dump_u5_in vdd 0 sg13g2_inv_2
vsum_u5 sum_u5_in 0 dc 0
vdump_u5 dump_u5_in 0 dc {vdd}
xgate_sum_u6 sum_u6 sum_u6_in vdd 0 sg13g2_inv_2
xgate_dump_u6 dump_u6 dump_u6_in vdd 0 sg13g2_inv_2
vsum_u6 sum_u6_in 0 dc 0
vdump_u6 dump_u6_in 0 dc {vdd}
xgate_sum_u7 sum_u7 sum_u7_in vdd 0 sg13g2_inv_2
xgate_dump_u7 dump_u7 dump_u7_in vdd 0 sg13g2_inv_2
vsum_u7 sum_u7_in 0 dc 0
vdump_u7 dump_u7_in 0 dc {vdd}
xgate_sum_b6 sum_b6 sum_b6_in vdd 0 sg13g2_inv_2
xgate_dump_b6 dump_b6 dump_b6_in vdd 0 sg13g2_inv_2
vsum_b6 sum_b6_in 0 dc 0
vdump_b6 dump_b6_in 0 dc {vdd}
xgate_sum_b5 sum_b5 sum_b5_in vdd 0 sg13g2_inv_2
xgate_dump_b5 dump_b5 dump_b5_in vdd 0 sg13g2_inv_2
vsum_b5 sum_b5_in 0 dc 0
vdump_b5 dump_b5_in 0 dc {vdd}
xgate_sum_b4 sum_b4 sum_b4_in vdd 0 sg13g2_inv_2
xgate_dump_b4 dump_b4 dump_b4_in vdd 0 sg13g2_inv_2
vsum_b4 sum_b4_in 0 dc 0
vdump_b4 dump_b4_in 0 dc {vdd}
xgate_sum_b3 sum_b3 sum_b3_in vdd 0 sg13g2_inv_2
xgate_dump_b3 dump_b3 dump_b3_in vdd 0 sg13g2_inv_2
vsum_b3 sum_b3_in 0 dc 0
vdump_b3 dump_b3_in 0 dc {vdd}
xgate_sum_b2 sum_b2 sum_b2_in vdd 0 sg13g2_inv_2
xgate_dump_b2 dump_b2 dump_b2_in vdd 0 sg13g2_inv_2
vsum_b2 sum_b2_in 0 dc 0
vdump_b2 dump_b2_in 0 dc {vdd}
xgate_sum_b1 sum_b1 sum_b1_in vdd 0 sg13g2_inv_2
xgate_dump_b1 dump_b1 dump_b1_in vdd 0 sg13g2_inv_2
vsum_b1 sum_b1_in 0 dc 0
vdump_b1 dump_b1_in 0 dc {vdd}
xgate_sum_b0 sum_b0 sum_b0_in vdd 0 sg13g2_inv_2
xgate_dump_b0 dump_b0 dump_b0_in vdd 0 sg13g2_inv_2
vsum_b0 sum_b0_in 0 dc 0
vdump_b0 dump_b0_in 0 dc {vdd}

.control
set num_threads=1
op
let supply = v(vdd)
set level = "$&supply"
destroy all

* A leg whose bit is 1 is steered to DUMP
foreach code 0 1023 127 128 255 256 383 384 511 512 639 640 767 768 895 896
  let segments = floor($code/128)
  foreach unary 1 2 3 4 5 6 7
    let dumped = segments ge $unary
    let sum_input = $level*dumped
    let dump_input = $level*(1-dumped)
    alter vsum_u$unary dc = sum_input
    alter vdump_u$unary dc = dump_input
  end
  foreach bit 0 1 2 3 4 5 6
    let dumped = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let sum_input = $level*dumped
    let dump_input = $level*(1-dumped)
    alter vsum_b$bit dc = sum_input
    alter vdump_b$bit dc = dump_input
  end
  op
  let current = -i(vvg)
  echo "ivg_c$code = $&current"
  destroy all
end
.endc
.end
