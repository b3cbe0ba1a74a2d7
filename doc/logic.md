# Switch decoder

The decoder turns the code D[9:0] and EN into one pair of select lines for each of the 14 ladder legs. D[9:7] is decoded into seven thermometer lines for the unary legs u1 to u7, and D[6:0] passes straight to the binary legs b6 to b0. A line of 1 steers its leg to DUMP. Every select is ANDed with EN, so with EN low both selects of every leg are low and the outputs are known even when the code pins float.

The decoder is written in SystemVerilog (`rtl/decoder.sv`), has no clock and no state, and goes through the kit's stock OpenROAD flow once. The routed netlist is committed and turned into SPICE of kit cells, which `spice/drivers.spice` instantiates. The cross-coupled gate pairs, their inv_2 outputs and the termination driver stay hand-written in `drivers`, because their make-before-break action and drive are analog design.

## Ports

| Port | Direction | Function |
|---|---|---|
| `d[9:0]` | input | code, D9 is the MSB |
| `en` | input | high enables |
| `dump_select[13:0]` | output | EN and the leg's line: the DUMP half of the pair turns on |
| `sum_select[13:0]` | output | EN and not the leg's line: the SUM half of the pair turns on |
| `enable` | output | EN through a buffer, for the 28 gate-pair inputs and the termination driver |

Bits 13 to 7 of each select bus are u7 to u1, and bits 6 to 0 are b6 to b0. In `drivers` the nets are named by leg (`dump_select_u4`, `sum_select_b0`), and each gate pair takes `dump_select` where the hand-written decoder gave `sel`, `sum_select` where it gave `sel_n`, and `enable` where it gave the buffered EN.

## Operation

With EN high, unary leg u_k is on DUMP when D[9:7] is at least k, and binary leg b_i follows D[i]. For example, code 512 (D[9:7] = 4, D[6:0] = 0) puts u1 to u4 on DUMP and u5 to u7 and every binary leg on SUM. At the carry from 511 to 512, u4 moves to DUMP while all seven binary legs move to SUM.

| D[9:7] | u1 | u2 | u3 | u4 | u5 | u6 | u7 |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 3 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| 4 | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| 7 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

With EN low, every select and `enable` are low. Each o21ai of a pair then pulls its output high, so both switches of every leg and the termination switch are open, whatever D is. When EN rises, `enable` and the selects arrive within about 0.3 ns of each other at the slow corner, in either order. Where `enable` comes first, both halves of a pair start to turn on until the select decides the pair, which happens only at wake-up.

Each inv_2 at the end of a pair drives its switch gate through 39 kOhm of rhigh, which stretches the gate edge to about 3 ns. The cross-coupled pair still starts the switch that turns on first, but the slow gates cross near mid-supply, where both switches are weak, so a leg that changes sides is briefly held by two weak switches. At slow_cold the leg node of u4 rises by 67 mV for a few nanoseconds at the 511 to 512 carry. The slow edges and the charge dummies in the core are what keep the carry glitch small (doc/notes/carry-glitch.md).

## Timing constraints

The SDC (`flow/decoder.sdc`) has a virtual clock at the 2 us update period and bounds every path from an input pin to an output with `set_max_delay 2.0`, a thousandth of the period. Only this maximum is constrained. The skew between the thermometer and binary paths is measured and reported, because a delay window wide enough for both corners would pass an unmatched decoder as readily as a matched one. The hold check against the virtual clock only asks for a positive minimum delay.

A derate of 1.05 late and 0.95 early covers on-chip variation. The pins are driven by sg13g2_inv_1, as in the benches. Each select is loaded with 6.5 fF (an o21ai input and 3 fF of wire) and `enable` with 115 fF (28 o21ai inputs, the termination inverter and 20 fF of wire).

## Flow

`flow/config.mk` runs the stock flow with these settings, and everything else at the platform's defaults:

| Setting | Value | Why |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | SystemVerilog source |
| `CORNERS` | slow fast | the flow repairs and reports at both sign-off corners |
| `DIE_AREA`, `CORE_AREA` | 0 0 150 150, 25 25 125 125 | the power grid's rings and straps need this room even for 41 cells |
| `DONT_BUFFER_PORTS` | 1 | port buffers doubled the cells that every whole-DAC simulation carries (doc/notes/logic-port-buffers.md) |
| `FILL_CELLS` | sg13g2_fill_1 sg13g2_fill_2 | fill without decap cells |
| `HOLD_SLACK_MARGIN` | 0.02 ns | hold repair margin |
| `NUM_CORES` | 3 | given by `flow/run_flow.py` |

`python3 -m flow.run_flow` runs the flow in a clean folder (`$SIGNOFF_DIR/orfs` under signoff), counts the router's DRC violations and antenna nets, and times `6_final.odb` with its extracted `6_final.spef` in one OpenROAD session at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty (`flow/timing.tcl`). It prints `route_violations`, the worst `setup_slack_ns` and `hold_slack_ns` over both corners, and `skew_slow_ns` and `skew_fast_ns`. The skew at a corner is the widest gap, either way round, between the latest derated arrival at a thermometer select and that at a binary select, each taken from the code pins over both edges. It is a bound over every input, so it is wider than the skew of any one code change.

The carry skew is taken at the 511 to 512 carry, where leg u4 changes sides against all seven binary legs. `timing.tcl` prints both the latest (late derate) and the earliest (early derate) arrival at every select. `carry_late_<corner>_ns` is the latest arrival at u4's selects less the earliest at a binary select, so a thermometer path that comes late shows there, and `carry_early_<corner>_ns` is the latest binary select less the earliest of u4's. `carry_skew_ns` is the largest of the four, and the stretch row `logic_carry_skew` prints it.

No figure is printed when any step fails, including a routed netlist that differs from the committed one.

The script then compares the routed netlist with the committed `flow/decoder_routed.v`, instance by instance, in cell and connections, and exits with an error on any difference. What the whole DAC simulates is therefore what the flow makes from the current RTL.

## Netlist and SPICE

`flow/netlist_to_spice.py` turns the committed netlist into `spice/decoder.spice`, the subcircuit `decoder`, with each cell's pins in the order of the kit's `sg13g2_stdcell.spice` and VDD and VSS added. Cells with supply pins only (fill and decap) are left out, and the flow's final netlist holds none. The SPICE has no wiring inside the block, which is small (339 um2 of cells, 9765 um2 with fill) and whose wire capacitance the flow's timing includes. Bus bits become `name_index` nodes (`d[9]` is `d_9`). An unknown cell, an open pin, a constant, an `assign` or any line that can't be read stops the generator.

`decoder` is a leaf `[[cell]]` of the sign-off configuration (doc/notes/logic-decoder-not-found.md). Both files are regenerated together:

    rm -rf build/logic_flow
    python3 -m flow.run_flow --work build/logic_flow --update
    python3 -m flow.netlist_to_spice flow/decoder_routed.v -o spice/decoder.spice

## Verification

`benches/logic_bench.py` compiles `benches/logic_testbench.sv` in Icarus twice, once with the RTL and once with the routed netlist and the kit's cell models, and prints the sums of both runs. The testbench checks every code with EN high and then with EN low against a reference model that works from the code's value (leg u_k dumps from code 128 k, b_i when the code modulo 2^(i+1) reaches 2^i), and also checks that the legs on DUMP weigh exactly the code. The reset test holds D at X, at Z and at a mix of both with known bits while EN is low, counts every unknown output in `unknown_outputs` and requires every select and `enable` low, then raises EN at code 512 and checks that code. A wrong but known level counts in `failures`. The bench fails when Icarus is missing, a compile fails, or a run ends without its summary or with fewer than its 2052 checks.

The planted fault `tests/faults/logic_thermometer_late.patch` compares D[9:7] with `>` instead of `>=`, so every unary leg moves one step late. It is caught by the row `logic_bench`.

`benches/logic_skew.sp` simulates `drivers` alone, with a 25 fF switch gate on each output that moves, through the carry from 511 to 512 and back. It prints the spread of the turn-on edges of the eight legs that switch (`skew_up_ps`, `skew_down_ps`) and the delay from the D9 pin to u4's gate (`delay_up_ps`).

## Results

| Figure | Value | Run |
|---|---|---|
| `logic_bench.failures`, RTL and routed | 0 | `signoff sim signoff/twigdac.toml logic_bench` |
| `logic_bench.unknown_outputs`, RTL and routed | 0 | the same run |
| `logic_flow.route_violations` | 0 | `python3 -m flow.run_flow --work build/logic_flow --update` |
| Setup slack, slow and fast | 0.454 ns, 1.380 ns | the same run |
| Hold slack, slow and fast | 0.117 ns, 0.047 ns | the same run |
| Thermometer to binary skew from timing, slow and fast | 0.539 ns, 0.219 ns | the same run |
| Carry skew, u4 late and binary late, slow | 0.441 ns, −0.056 ns | `python3 -m flow.run_flow --work build/flowcheck` on the same netlist |
| Carry skew, u4 late and binary late, fast | 0.177 ns, −0.027 ns | the same run |
| Cells | 41 (36 logic, 5 fanout and repair buffers) | the same run |
| Planted fault, `logic_bench.failures` | 1793 | `logic_bench` in a copy of the tree with the patch applied |

The whole DAC with the routed decoder in `drivers`, on the extracted core, gives the same static figures as the hand-written decoder, because these benches read the output after each code has settled. `dac_function` gave a smallest step of 0.912 LSB at typical and 0.949 LSB at slow_cold, both as with the hand-written decoder (`signoff sim`, one run each).

The skew at the carry is where the routed decoder is worse. On `logic_skew` (`make skew`), the spread of the eight switch-gate edges through 511 to 512 and back, before the gate edges were slowed:

| Corner | Routed decoder | Routed with port buffers | Hand-written decoder |
|---|---|---|---|
| typical | 179 ps, 185 ps | 121 ps, 106 ps | 30 ps, 45 ps |
| slow | 232 ps, 245 ps | 193 ps, 162 ps | 47 ps, 62 ps |

With the 39 kOhm gate resistors the same bench gives 183 ps and 188 ps at typical, and 1.82 ns from the D9 pin to u4's gate (`signoff sim signoff/extra/extra.toml logic_skew`, one run).

The thermometer paths have two levels of cells and the D[9:7] pins drive their gates directly, while a binary select is one and2 or nor2. Constraining the delay tighter did not close the gap (doc/notes/logic-max-delay-skew.md), and the port buffers, which give every pin one equal load, cost more in simulation than they gain (doc/notes/logic-port-buffers.md). The skew turned out not to be what made the carry glitch. With the switches replaced by ideal ones of the same on-resistance, the routed decoder's skew gives about 0.5 LSB, and with an ideal decoder whose selects all move at once the glitch stayed at 16 LSB. The charge of the switch gates was the cause, and the charge dummies and slower gate edges now hold it (doc/notes/carry-glitch.md). `dac_carry` measures the glitch on the whole DAC at every corner, against the rows `carry_glitch_peak` and `carry_glitch_impulse`.
