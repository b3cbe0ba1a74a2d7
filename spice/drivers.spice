* twigdac switch drivers

.subckt drivers d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en
+ sum_u1 sum_u2 sum_u3 sum_u4 sum_u5 sum_u6 sum_u7 sum_b6 sum_b5 sum_b4 sum_b3 sum_b2 sum_b1 sum_b0
+ dump_u1 dump_u2 dump_u3 dump_u4 dump_u5 dump_u6 dump_u7 dump_b6 dump_b5 dump_b4 dump_b3 dump_b2 dump_b1 dump_b0
+ term vdd vss

* Decoder, generated from the routed rtl/decoder.sv
* With EN low both selects of every leg and enable are low, which opens every switch.
xdecoder en enable d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ dump_select_u7 dump_select_u6 dump_select_u5 dump_select_u4 dump_select_u3 dump_select_u2 dump_select_u1 dump_select_b6 dump_select_b5 dump_select_b4 dump_select_b3 dump_select_b2 dump_select_b1 dump_select_b0
+ sum_select_u7 sum_select_u6 sum_select_u5 sum_select_u4 sum_select_u3 sum_select_u2 sum_select_u1 sum_select_b6 sum_select_b5 sum_select_b4 sum_select_b3 sum_select_b2 sum_select_b1 sum_select_b0
+ vdd vss decoder

* Termination
xterm_n term_n enable vdd vss sg13g2_inv_1
xterm term term_n vdd vss sg13g2_inv_2 $ never moves while EN is high, so no edge resistor

* Gate pairs
* The two halves of a pair are cross-coupled, so the inverter of the switch that turns on
* moves first. Each inv_2 drives a switch gate, a charge dummy in the core and the rail
* through 39 kOhm of rhigh, which stretches the gate edge to about 3 ns. The two gates then
* cross near mid-supply, where both switches are weak, and the leg node rises by up to
* 70 mV (slow_cold) before the new switch takes the current. With the bare inv_2 edges
* (0.1 ns) the gate spikes on VG and DUMP pushed charge through the legs that were
* switching, which the charge dummies could not cancel (doc/notes/carry-glitch.md).
xpair_dump_u1 dump_u1_n dump_select_u1 sum_u1_n enable vdd vss sg13g2_o21ai_1
xpair_sum_u1 sum_u1_n sum_select_u1 dump_u1_n enable vdd vss sg13g2_o21ai_1
xout_dump_u1 dump_u1_drive dump_u1_n vdd vss sg13g2_inv_2
xr_edge_dump_u1 dump_u1_drive dump_u1 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_u1 sum_u1_drive sum_u1_n vdd vss sg13g2_inv_2
xr_edge_sum_u1 sum_u1_drive sum_u1 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_u2 dump_u2_n dump_select_u2 sum_u2_n enable vdd vss sg13g2_o21ai_1
xpair_sum_u2 sum_u2_n sum_select_u2 dump_u2_n enable vdd vss sg13g2_o21ai_1
xout_dump_u2 dump_u2_drive dump_u2_n vdd vss sg13g2_inv_2
xr_edge_dump_u2 dump_u2_drive dump_u2 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_u2 sum_u2_drive sum_u2_n vdd vss sg13g2_inv_2
xr_edge_sum_u2 sum_u2_drive sum_u2 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_u3 dump_u3_n dump_select_u3 sum_u3_n enable vdd vss sg13g2_o21ai_1
xpair_sum_u3 sum_u3_n sum_select_u3 dump_u3_n enable vdd vss sg13g2_o21ai_1
xout_dump_u3 dump_u3_drive dump_u3_n vdd vss sg13g2_inv_2
xr_edge_dump_u3 dump_u3_drive dump_u3 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_u3 sum_u3_drive sum_u3_n vdd vss sg13g2_inv_2
xr_edge_sum_u3 sum_u3_drive sum_u3 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_u4 dump_u4_n dump_select_u4 sum_u4_n enable vdd vss sg13g2_o21ai_1
xpair_sum_u4 sum_u4_n sum_select_u4 dump_u4_n enable vdd vss sg13g2_o21ai_1
xout_dump_u4 dump_u4_drive dump_u4_n vdd vss sg13g2_inv_2
xr_edge_dump_u4 dump_u4_drive dump_u4 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_u4 sum_u4_drive sum_u4_n vdd vss sg13g2_inv_2
xr_edge_sum_u4 sum_u4_drive sum_u4 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_u5 dump_u5_n dump_select_u5 sum_u5_n enable vdd vss sg13g2_o21ai_1
xpair_sum_u5 sum_u5_n sum_select_u5 dump_u5_n enable vdd vss sg13g2_o21ai_1
xout_dump_u5 dump_u5_drive dump_u5_n vdd vss sg13g2_inv_2
xr_edge_dump_u5 dump_u5_drive dump_u5 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_u5 sum_u5_drive sum_u5_n vdd vss sg13g2_inv_2
xr_edge_sum_u5 sum_u5_drive sum_u5 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_u6 dump_u6_n dump_select_u6 sum_u6_n enable vdd vss sg13g2_o21ai_1
xpair_sum_u6 sum_u6_n sum_select_u6 dump_u6_n enable vdd vss sg13g2_o21ai_1
xout_dump_u6 dump_u6_drive dump_u6_n vdd vss sg13g2_inv_2
xr_edge_dump_u6 dump_u6_drive dump_u6 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_u6 sum_u6_drive sum_u6_n vdd vss sg13g2_inv_2
xr_edge_sum_u6 sum_u6_drive sum_u6 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_u7 dump_u7_n dump_select_u7 sum_u7_n enable vdd vss sg13g2_o21ai_1
xpair_sum_u7 sum_u7_n sum_select_u7 dump_u7_n enable vdd vss sg13g2_o21ai_1
xout_dump_u7 dump_u7_drive dump_u7_n vdd vss sg13g2_inv_2
xr_edge_dump_u7 dump_u7_drive dump_u7 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_u7 sum_u7_drive sum_u7_n vdd vss sg13g2_inv_2
xr_edge_sum_u7 sum_u7_drive sum_u7 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_b6 dump_b6_n dump_select_b6 sum_b6_n enable vdd vss sg13g2_o21ai_1
xpair_sum_b6 sum_b6_n sum_select_b6 dump_b6_n enable vdd vss sg13g2_o21ai_1
xout_dump_b6 dump_b6_drive dump_b6_n vdd vss sg13g2_inv_2
xr_edge_dump_b6 dump_b6_drive dump_b6 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_b6 sum_b6_drive sum_b6_n vdd vss sg13g2_inv_2
xr_edge_sum_b6 sum_b6_drive sum_b6 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_b5 dump_b5_n dump_select_b5 sum_b5_n enable vdd vss sg13g2_o21ai_1
xpair_sum_b5 sum_b5_n sum_select_b5 dump_b5_n enable vdd vss sg13g2_o21ai_1
xout_dump_b5 dump_b5_drive dump_b5_n vdd vss sg13g2_inv_2
xr_edge_dump_b5 dump_b5_drive dump_b5 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_b5 sum_b5_drive sum_b5_n vdd vss sg13g2_inv_2
xr_edge_sum_b5 sum_b5_drive sum_b5 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_b4 dump_b4_n dump_select_b4 sum_b4_n enable vdd vss sg13g2_o21ai_1
xpair_sum_b4 sum_b4_n sum_select_b4 dump_b4_n enable vdd vss sg13g2_o21ai_1
xout_dump_b4 dump_b4_drive dump_b4_n vdd vss sg13g2_inv_2
xr_edge_dump_b4 dump_b4_drive dump_b4 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_b4 sum_b4_drive sum_b4_n vdd vss sg13g2_inv_2
xr_edge_sum_b4 sum_b4_drive sum_b4 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_b3 dump_b3_n dump_select_b3 sum_b3_n enable vdd vss sg13g2_o21ai_1
xpair_sum_b3 sum_b3_n sum_select_b3 dump_b3_n enable vdd vss sg13g2_o21ai_1
xout_dump_b3 dump_b3_drive dump_b3_n vdd vss sg13g2_inv_2
xr_edge_dump_b3 dump_b3_drive dump_b3 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_b3 sum_b3_drive sum_b3_n vdd vss sg13g2_inv_2
xr_edge_sum_b3 sum_b3_drive sum_b3 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_b2 dump_b2_n dump_select_b2 sum_b2_n enable vdd vss sg13g2_o21ai_1
xpair_sum_b2 sum_b2_n sum_select_b2 dump_b2_n enable vdd vss sg13g2_o21ai_1
xout_dump_b2 dump_b2_drive dump_b2_n vdd vss sg13g2_inv_2
xr_edge_dump_b2 dump_b2_drive dump_b2 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_b2 sum_b2_drive sum_b2_n vdd vss sg13g2_inv_2
xr_edge_sum_b2 sum_b2_drive sum_b2 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_b1 dump_b1_n dump_select_b1 sum_b1_n enable vdd vss sg13g2_o21ai_1
xpair_sum_b1 sum_b1_n sum_select_b1 dump_b1_n enable vdd vss sg13g2_o21ai_1
xout_dump_b1 dump_b1_drive dump_b1_n vdd vss sg13g2_inv_2
xr_edge_dump_b1 dump_b1_drive dump_b1 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_b1 sum_b1_drive sum_b1_n vdd vss sg13g2_inv_2
xr_edge_sum_b1 sum_b1_drive sum_b1 vss rhigh w=0.5u l=12u b=0 m=1

xpair_dump_b0 dump_b0_n dump_select_b0 sum_b0_n enable vdd vss sg13g2_o21ai_1
xpair_sum_b0 sum_b0_n sum_select_b0 dump_b0_n enable vdd vss sg13g2_o21ai_1
xout_dump_b0 dump_b0_drive dump_b0_n vdd vss sg13g2_inv_2
xr_edge_dump_b0 dump_b0_drive dump_b0 vss rhigh w=0.5u l=12u b=0 m=1
xout_sum_b0 sum_b0_drive sum_b0_n vdd vss sg13g2_inv_2
xr_edge_sum_b0 sum_b0_drive sum_b0 vss rhigh w=0.5u l=12u b=0 m=1

* Estimated wiring from the decoder to the gate pairs
xw_dump_select_u1 dump_select_u1 vss cparasitic c=3f
xw_sum_select_u1 sum_select_u1 vss cparasitic c=3f
xw_dump_select_u2 dump_select_u2 vss cparasitic c=3f
xw_sum_select_u2 sum_select_u2 vss cparasitic c=3f
xw_dump_select_u3 dump_select_u3 vss cparasitic c=3f
xw_sum_select_u3 sum_select_u3 vss cparasitic c=3f
xw_dump_select_u4 dump_select_u4 vss cparasitic c=3f
xw_sum_select_u4 sum_select_u4 vss cparasitic c=3f
xw_dump_select_u5 dump_select_u5 vss cparasitic c=3f
xw_sum_select_u5 sum_select_u5 vss cparasitic c=3f
xw_dump_select_u6 dump_select_u6 vss cparasitic c=3f
xw_sum_select_u6 sum_select_u6 vss cparasitic c=3f
xw_dump_select_u7 dump_select_u7 vss cparasitic c=3f
xw_sum_select_u7 sum_select_u7 vss cparasitic c=3f
xw_dump_select_b6 dump_select_b6 vss cparasitic c=3f
xw_sum_select_b6 sum_select_b6 vss cparasitic c=3f
xw_dump_select_b5 dump_select_b5 vss cparasitic c=3f
xw_sum_select_b5 sum_select_b5 vss cparasitic c=3f
xw_dump_select_b4 dump_select_b4 vss cparasitic c=3f
xw_sum_select_b4 sum_select_b4 vss cparasitic c=3f
xw_dump_select_b3 dump_select_b3 vss cparasitic c=3f
xw_sum_select_b3 sum_select_b3 vss cparasitic c=3f
xw_dump_select_b2 dump_select_b2 vss cparasitic c=3f
xw_sum_select_b2 sum_select_b2 vss cparasitic c=3f
xw_dump_select_b1 dump_select_b1 vss cparasitic c=3f
xw_sum_select_b1 sum_select_b1 vss cparasitic c=3f
xw_dump_select_b0 dump_select_b0 vss cparasitic c=3f
xw_sum_select_b0 sum_select_b0 vss cparasitic c=3f
xw_enable enable vss cparasitic c=20f

* Estimated gate rail loads to the switch array
xw_sum_u1 sum_u1 vss cparasitic c=20f
xw_dump_u1 dump_u1 vss cparasitic c=20f
xw_sum_u2 sum_u2 vss cparasitic c=20f
xw_dump_u2 dump_u2 vss cparasitic c=20f
xw_sum_u3 sum_u3 vss cparasitic c=20f
xw_dump_u3 dump_u3 vss cparasitic c=20f
xw_sum_u4 sum_u4 vss cparasitic c=20f
xw_dump_u4 dump_u4 vss cparasitic c=20f
xw_sum_u5 sum_u5 vss cparasitic c=20f
xw_dump_u5 dump_u5 vss cparasitic c=20f
xw_sum_u6 sum_u6 vss cparasitic c=20f
xw_dump_u6 dump_u6 vss cparasitic c=20f
xw_sum_u7 sum_u7 vss cparasitic c=20f
xw_dump_u7 dump_u7 vss cparasitic c=20f
xw_sum_b6 sum_b6 vss cparasitic c=20f
xw_dump_b6 dump_b6 vss cparasitic c=20f
xw_sum_b5 sum_b5 vss cparasitic c=20f
xw_dump_b5 dump_b5 vss cparasitic c=20f
xw_sum_b4 sum_b4 vss cparasitic c=20f
xw_dump_b4 dump_b4 vss cparasitic c=20f
xw_sum_b3 sum_b3 vss cparasitic c=20f
xw_dump_b3 dump_b3 vss cparasitic c=20f
xw_sum_b2 sum_b2 vss cparasitic c=20f
xw_dump_b2 dump_b2 vss cparasitic c=20f
xw_sum_b1 sum_b1 vss cparasitic c=20f
xw_dump_b1 dump_b1 vss cparasitic c=20f
xw_sum_b0 sum_b0 vss cparasitic c=20f
xw_dump_b0 dump_b0 vss cparasitic c=20f
xw_term term vss cparasitic c=20f

.ends drivers

* Standby of the two-channel DAC
* While EN of its channel is low, or for about 1 us after it rises (an RC timer), a channel's
* code is held at 1023, which steers every leg to DUMP. The ladder then draws the same current
* from REF as when it runs, and a waking channel lands its legs on VG only once its opamp A
* holds it. When EN falls the legs go to DUMP at once and A stays on for the timer's 1 us more,
* so no leg is on VG while A lets go of it. The logic is a few kit cells around the timers, so
* it is drawn by hand: the flow would add a buffer on every port and has no view of a timer.
.subckt standby da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 en_a en_b
+ code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+ code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 on_a on_b vdd vss

xtimer_a en_a park_a on_a vdd vss wake_timer
xtimer_b en_b park_b on_b vdd vss wake_timer

* Codes, forced to 1023 while parked
xhold_a9 code_a9 da9 park_a vdd vss sg13g2_or2_1
xhold_a8 code_a8 da8 park_a vdd vss sg13g2_or2_1
xhold_a7 code_a7 da7 park_a vdd vss sg13g2_or2_1
xhold_a6 code_a6 da6 park_a vdd vss sg13g2_or2_1
xhold_a5 code_a5 da5 park_a vdd vss sg13g2_or2_1
xhold_a4 code_a4 da4 park_a vdd vss sg13g2_or2_1
xhold_a3 code_a3 da3 park_a vdd vss sg13g2_or2_1
xhold_a2 code_a2 da2 park_a vdd vss sg13g2_or2_1
xhold_a1 code_a1 da1 park_a vdd vss sg13g2_or2_1
xhold_a0 code_a0 da0 park_a vdd vss sg13g2_or2_1

xhold_b9 code_b9 db9 park_b vdd vss sg13g2_or2_1
xhold_b8 code_b8 db8 park_b vdd vss sg13g2_or2_1
xhold_b7 code_b7 db7 park_b vdd vss sg13g2_or2_1
xhold_b6 code_b6 db6 park_b vdd vss sg13g2_or2_1
xhold_b5 code_b5 db5 park_b vdd vss sg13g2_or2_1
xhold_b4 code_b4 db4 park_b vdd vss sg13g2_or2_1
xhold_b3 code_b3 db3 park_b vdd vss sg13g2_or2_1
xhold_b2 code_b2 db2 park_b vdd vss sg13g2_or2_1
xhold_b1 code_b1 db1 park_b vdd vss sg13g2_or2_1
xhold_b0 code_b0 db0 park_b vdd vss sg13g2_or2_1
.ends standby

* Wake timer: park falls about 1.4 us after EN rises (typical) and rises with EN at once; on, which
* enables opamp A and its bias, rises with EN and falls about as long after it. Each delay is full
* only after a long time in the other state, because its ramp recharges through the same resistor.
* The two delays have a ramp each, and each ramp sits at 0 V in the state where it decides its
* output: the wake ramp while EN is high, the hold ramp while EN is low. Gmin stepping pulls every
* node toward 0 V and frees the 820 kOhm ramps last, so a shared ramp parked the enabled channel
* at code 1023 until about 1e-7 S, and the code's late jump broke every operating point.
.subckt wake_timer en park on vdd vss
xen_n en_n en vdd vss sg13g2_inv_1
xen_drive en_drive en_n vdd vss sg13g2_inv_1

* Wake
xr_wake en_n wake_ramp vss rhigh w=0.5u l=310u b=0 m=1 $ 3 % over the hold's: the falling ramp crosses the inverter's threshold sooner
xc_wake wake_ramp vss cap_cmim w=36u l=36u m=1 $ about 1.9 pF
xwake_edge wake_edge wake_ramp vdd vss sg13g2_inv_1
xwake_edge_n wake_edge_n wake_edge vdd vss sg13g2_inv_1
xawake awake wake_edge_n vdd vss sg13g2_inv_1
xpark park en awake vdd vss sg13g2_nand2_1

* Hold
xr_hold en_drive hold_ramp vss rhigh w=0.5u l=300u b=0 m=1 $ about 820 kOhm, with the capacitor 1.5 us
xc_hold hold_ramp vss cap_cmim w=36u l=36u m=1 $ about 1.9 pF
xhold_n hold_n hold_ramp vdd vss sg13g2_inv_1
xhold hold hold_n vdd vss sg13g2_inv_1
xon on en hold vdd vss sg13g2_or2_1
.ends wake_timer
