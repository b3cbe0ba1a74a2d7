* Constant-gm bias of the opamps

.subckt bias_core nmos_gate cascode_gate en vdd vss

* Enable inverter
XMINVP enable_n en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the header and four small gates
XMINVN1 enable_n en inverter_mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked pair cuts leakage with EN low
XMINVN2 inverter_mid en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked pair cuts leakage with EN low

* PMOS mirror and its enable header
XMHEAD pmos_source enable_n vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 20 mV drop at slow, shared so the mirror ratio is untouched
XMPA nmos_gate pmos_gate pmos_source vdd sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ W/L 4 keeps VSG low for 1.08 V, long L for matching
XMPB pmos_gate pmos_gate pmos_source vdd sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ same as XMPA

* Beta multiplier, K = 4
XMN1 nmos_gate nmos_gate vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit, W/L 4 puts 5 uA in moderate inversion
XMN2A wide_drain nmos_gate res_top vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one of four units, K = 4
XMN2B wide_drain nmos_gate res_top vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one of four units, K = 4
XMN2C wide_drain nmos_gate res_top vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one of four units, K = 4
XMN2D wide_drain nmos_gate res_top vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one of four units, K = 4
XR1 res_top vss vss rppd w=1u l=46.2u b=0 m=1 $ 11.9 kOhm sets 5.0 uA at each output at typical

* Cascode of the wide side
XMC2A pmos_gate cascode_gate wide_drain vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one per XMN2 unit, holds their drains near the XMN1 drain
XMC2B pmos_gate cascode_gate wide_drain vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one per XMN2 unit
XMC2C pmos_gate cascode_gate wide_drain vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one per XMN2 unit
XMC2D pmos_gate cascode_gate wide_drain vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one per XMN2 unit

* Cascode gate
* Two stacked diodes set the cascode gate, the upper one at the unit current density and the
* lower one at half of it. The mirror drains then sit within 40 mV of the XMN1 drain at every
* corner, and the outputs barely move with supply. The branch runs at the full unit current:
* at half of it gmin stepping held this node in a false low state at slow_cold.
XMPC cascode_gate pmos_gate pmos_source vdd sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ same as XMPA, 5 uA
XMBTOPA cascode_gate cascode_gate cascode_mid vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two half units, unit density
XMBTOPB cascode_gate cascode_gate cascode_mid vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two half units, unit density
XMBBOTA cascode_mid cascode_mid vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two units, half density lowers the gate for cascode headroom
XMBBOTB cascode_mid cascode_mid vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two units, half density lowers the gate for cascode headroom

* Power-down pulls
XMOFFN nmos_gate enable_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, only holds a gate
XMOFFC cascode_gate enable_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, only holds a gate

* Start-up
* The weak pull-up takes its gate from the cascode gate, so it carries about 20 nA at typical
* once the core runs and its full current while the core is dead. The sense device is an
* eighth of a unit to keep its leakage at 125 C below the pull-up current.
XMSUEN pullup_mid enable_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gates the pull-up with EN
XMSUWEAK kick cascode_gate pullup_mid vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum W, long L for tens of nA
XMSENSE kick nmos_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ eighth of a unit
XMKOFF kick enable_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, only holds a gate
XMKICK1 pmos_gate kick kick_mid vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks tens of uA to pull the mirror gate down quickly
XMKICK2 kick_mid kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked with XMKICK1 for low leakage

* Estimated wire loads
XW1 nmos_gate vss cparasitic c=10f
XW2 cascode_gate vss cparasitic c=10f
XW3 pmos_gate vss cparasitic c=10f

.ends bias_core

* One output, 5 uA into an opamp's bias diode while on is high
.subckt bias_output ibias on nmos_gate cascode_gate vss
XMSW ibias on cascode vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ narrow for low leakage, 45 mV drop at slow
XMC cascode cascode_gate mirror vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit, same density as the XMC2 cascodes
XMO mirror nmos_gate vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit, 1:1 with XMN1
.ends bias_output

* One output that steers its 5 uA to VDD while off, so its cascode never collapses
.subckt bias_output_steered ibias on on_n nmos_gate cascode_gate vdd vss
XMSW ibias on cascode vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as bias_output's switch
XMSTEER vdd on_n cascode vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the cascode near its running voltage
XMC cascode cascode_gate mirror vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit, same density as the XMC2 cascodes
XMO mirror nmos_gate vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit, 1:1 with XMN1
.ends bias_output_steered

* Single channel: opamps A and B
.subckt bias ibias_a ibias_b en vdd vss
xcore nmos_gate cascode_gate en vdd vss bias_core
xoutput_a ibias_a en nmos_gate cascode_gate vss bias_output
xoutput_b ibias_b en nmos_gate cascode_gate vss bias_output
.ends bias

* Two channels: each opamp A runs while its channel's on is high, and both cores and both
* opamps B while either is. Either is handed on to the drivers and the opamps B.
* Each channel has a core of its own with two outputs, as in the single channel. Gmin stepping
* puts its shunt on every MOS gate, and one core with four outputs carried so many gates that
* it stayed starved down to 3e-7 S, too late for the rest of the dual to follow.
.subckt bias_dual ibias_a_a ibias_b_a ibias_a_b ibias_b_b either on_a on_b vdd vss

* Either channel on
XMNORP1 nor_mid on_a vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up, twice the inverter's width
XMNORP2 either_n on_b nor_mid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up, twice the inverter's width
XMNORN1 either_n on_a vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, drives one inverter
XMNORN2 either_n on_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, drives one inverter
XMEITHERP either either_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives both decoders, both opamps B and both cores
XMEITHERN either either_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives both decoders, both opamps B and both cores

xcore_a nmos_gate_a cascode_gate_a either vdd vss bias_core
xcore_b nmos_gate_b cascode_gate_b either vdd vss bias_core
XMONAP on_a_n on_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one steering gate
XMONAN on_a_n on_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one steering gate
XMONBP on_b_n on_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one steering gate
XMONBN on_b_n on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one steering gate
xoutput_a_a ibias_a_a on_a on_a_n nmos_gate_a cascode_gate_a vdd vss bias_output_steered
xoutput_b_a ibias_b_a either nmos_gate_a cascode_gate_a vss bias_output
xoutput_a_b ibias_a_b on_b on_b_n nmos_gate_b cascode_gate_b vdd vss bias_output_steered
xoutput_b_b ibias_b_b either nmos_gate_b cascode_gate_b vss bias_output
.ends bias_dual
