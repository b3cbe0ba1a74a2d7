# twigdac

twigdac is a 10-bit voltage-output DAC for the 1.2 V core of an automotive sensor-interface chip on IHP SG13G2. It sets sensor excitation and comparator thresholds. A current-mode R-2R ladder of rppd resistors, fed from a 0.9 V reference, steers its leg currents with NMOS switches either into the virtual ground of an inverting opamp or into a dump node. Both nodes sit at a 0.25 V common mode, so the ladder current does not depend on the code. Every leg also carries a charge dummy on each of the two nodes, and its switch gates are driven through 39 kOhm, so a code change leaves little charge on the output and the major carries stay clean.

The circuit is the biased inverting opamp (Low power data converters for specific applications, Section 4.2.1). An rppd resistor R_INJ from the virtual ground to ground sinks a fixed injection current, which lifts the output window to about 0.19 to 0.90 V while the PMOS input pairs stay close to the low rail and the NMOS switches get full gate drive. The common mode is divided from the reference, so every term of the transfer scales with the reference and the window holds over temperature.

A two-channel version, `twigdac_dual`, puts two such channels on one REF pin with one bias block and one common-mode divider, and is signed off by its own configuration (see Two channels below).

## Block diagram

```
 REF ─┬──────────── core: 7 unary legs + 7-bit R-2R, 14 NMOS switch pairs ─┬── VG ──┬── R_INJ ── VSS
      │                         ▲ gate pairs                              │        ├── opamp A (−) ── OUT
      │         drivers: decoder routed from RTL, EN gating ◄── D[9:0]    │        └── R_F ∥ C_F ── OUT
      │                         ▲ EN                                      └── VP (dump) ◄──┐
      └── cmdiv: rppd divider, cap_cmim ── VCMF ── opamp B (unity buffer) ── VP ───────────┴── opamp A (+)
                 bias: beta multiplier with start-up and EN ── IBIAS_A, IBIAS_B
```

With I_U the LSB current of the ladder and a code bit of 1 steering its leg to VP,

    V_OUT = V_CM (1 + R_F / R_INJ) − R_F · I_U · (1023 − code)

| Quantity | Value | Built as |
|---|---|---|
| Unit resistor | 20.0 kOhm | rppd, w = 1 um, l = 77.575 um |
| Ladder | 20 kOhm input resistance, 148 units | 7 unary legs of 8 units, R-2R of 4 and 8 units |
| R_F | 24.4 kOhm | 1 unit in series with 4 in parallel and a string of 2 beside them |
| R_INJ | 9.33 kOhm | 2 units in parallel with a string of 7 |
| C_F | 1.0 pF | cap_cmim across R_F |
| Divider | 39.0 kOhm, ratio 13/44 | 44 rppd units of 886 Ohm, 10 pF cap_cmim on the tap |
| REF node | 0.848 V | 0.9 V through the bench's 1 kOhm, loaded by ladder and divider |
| V_CM | 0.251 V | |
| Window | 0.191 to 0.903 V | LSB 0.696 mV |
| Opamps A and B | 40 uA input pair, 1200 um by 2 um each side | two-stage Miller, 7.8 pF, 375 uW for the whole DAC |

## Results

Every row of the specification and every row of the project is met at every corner where it applies, in the clean-clone CI run of 18225fa (`signoff run` of `signoff/core.toml` and `signoff/twigdac.toml`), and both ended in SIGNOFF PASS. The noise stretch goal of 40 uVrms is met at every corner too. In the whole-DAC runs the core (ladder, switches and their charge dummies, R_F, R_INJ, C_F) is the netlist extracted from its layout, with capacitance only, and the opamps, decoder, drivers, bias and divider are transistor-level schematics with junction areas and estimated wire loads. All seeds are fixed, so every run of these sources gives the same figures. `doc/datasheet.md` gives every figure at every corner, with its bench and netlist. The core was redrawn with a 1.85 % larger R_F so that it also serves the two-channel DAC below.

| Row | Limit | Worst over the corners | Where |
|---|---|---|---|
| Smallest step over the code sequence (`dac_function`) | at least 0.2 LSB | 0.861 LSB | fast |
| Output noise, 100 Hz to 100 kHz, code 512 (`dac_noise`) | at most 60 uVrms | 37.7 uVrms | slow |
| Output noise stretch goal (`dac_noise`) | at most 40 uVrms | 37.7 uVrms | slow |
| DNL at the major carries (`dac_static`) | at most 0.8 LSB | 0.400 LSB | worst of 30 samples |
| Code-512 error (`dac_static`) | at most 30 mV | 3.94 mV | worst of 30 samples |
| Span at 1.08 V (`dac_span`) | at least 0.68 V | 0.721 V | fast |
| Output at code 0 and at code 1023, 1.08 V (`dac_span`) | 0.15 to 0.93 V | 0.180 V, 0.915 V | fast, slow |
| Settling to 0.5 LSB, full-scale step (`dac_settling`) | at most 1.5 us | 1.23 us | slow_cold |
| Phase margin of A and of B (`main_loop`, `buffer_loop`) | at least 55 deg | 61.5 deg, 67.9 deg | fast |
| Bias start-up (`bias_startup`) | at most 5 us | 0.40 us | slow |
| Supply power at code 512 (`dac_power`) | at most 600 uW | 375 uW | typical |
| Model against transistors, noise at code 512 (`model`) | at most 1.5 dB | 0.069 dB | fast |
| Model draws with INL within 1 LSB (`model`, stretch) | at least 95 % | 100 % at sample 2, no value at sample 1 | typical |
| Decoder bench failures and unknown outputs (`logic_bench`) | 0 | 0 and 0 | RTL and routed netlist |
| Routing violations, setup and hold slack (`logic_flow`) | 0, at least 0 ns | 0, 0.454 ns, 0.047 ns | slow and fast Liberty |
| DNL at the major carries of the core alone (`core_static`) | at most 0.8 LSB | 0.318 LSB | worst of 30 samples |
| DRC and LVS of the core | clean, match | 0 errors, 222 devices and 34 ports | layout |

The project holds a few more figures with rows of its own, which fail CI like the specification's:

| Project row | Limit | Worst over the corners | Where |
|---|---|---|---|
| Output noise at code 0, the noisiest code (`dac_noise`) | at most 45 uVrms | 41.9 uVrms | slow |
| Glitch peak at the 511/512 and 767/768 carries, both directions (`dac_carry`) | at most 2 LSB | 1.44 LSB | slow_cold |
| Glitch impulse at the same carries (`dac_carry`) | at most 0.3 nV s | 0.104 nV s | fast |
| Model against transistors by group: opamp A, opamp B, divider, core resistors (`model`) | at most 0.5 dB each | 0.006, 0.036, 0.124, 0.140 dB | slow_cold, slow, fast, fast |
| R_INJ's return and R_F's series metal (`core_wiring`, goals) | at most 7 Ohm and 12 Ohm | 5.51 Ohm, 9.93 Ohm | drawn metal |
| Link spread and bus drop (`core_wiring`, goals) | at most 60 Ohm and 0.2 mV | 9.49 Ohm, 0.015 mV | drawn metal |

The glitch peak is the largest deviation of OUT from its final value, so about 1 LSB of it is the code step itself. The glitch came from the charge of the switch gates, not from the decoder's skew (doc/notes/carry-glitch.md). Supply rejection at code 512 is 57 dB at 1 kHz and 46 dB at 100 kHz at worst over the corners (`dac_psrr`, no limit).

The model (doc/model.md) agrees with the transistors' noise within 0.13 dB in total and within 0.15 dB in each of its four groups. Its nominal ramp lay within 0.07 mV of the full 1024-code ramp on transistors at typical (doc/ramp.md), in a run made before the opamps were resized for noise. The decoder is routed by the stock OpenROAD flow and simulated as SPICE of kit cells in every whole-DAC bench (doc/logic.md).

Before the core was redrawn, every block's shortest benches, and the carry bench, were also run once outside CI at four crossings of process, supply, temperature and passives (fast transistors at 1.08 V and 125 C, slow at 1.32 V and -40 C, and each process with the other's passives), on the extracted core with the routed decoder. Every row with a limit is met there except the glitch peak at the two 1.32 V, −40 C crossings (2.06 and 2.15 LSB against 2 LSB), and `dac_wakeup` gave no figure at slow_cold_high, where ngspice stalled during the supply ramp. `doc/crossings.md` has the table and doc/notes/carry-glitch-crossings.md the runs behind the glitch.

## Two channels

`twigdac_dual` (`spice/twigdac_dual.spice`) holds two channels, a and b, on one REF pin. Each channel has its own core (the same drawn cell as the single channel), drivers with decoder, opamp A and opamp B. One bias block, with a core for each channel, gives the four opamp currents, and one divider with its 135 pF filter feeds V_CM to both opamps B, each through 8 kOhm and 10 pF of its own.

```
 REF ─┬── channel a: core, drivers, opamp A, opamp B ── OUT_A        ◄── DA[9:0], EN_A
      ├── channel b: core, drivers, opamp A, opamp B ── OUT_B        ◄── DB[9:0], EN_B
      └── cmdiv ── VCMF, 135 pF ─┬─ 8 kOhm ── VCMF_A, 10 pF ── opamp B of a
                                 └─ 8 kOhm ── VCMF_B, 10 pF ── opamp B of b
      bias_dual: a core for each channel ── four opamp currents, on while either channel is on
      standby: wake timers and code forcing ── DA, DB to the drivers, on_a and on_b to opamps A
```

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| REF | input | 0.9 V through 1 kOhm | reference of both channels; loaded by two ladders and the divider |
| DA9 to DA0, DB9 to DB0 | input | CMOS levels | codes of channels a and b, each updated at up to 500 kS/s |
| EN_A, EN_B | input | CMOS levels | each enables its channel; both low powers the whole dual down |
| OUT_A, OUT_B | output | 0.18 to 0.88 V | each drives 20 pF in parallel with 50 kOhm to VSS |

The subcircuit is `.subckt twigdac_dual da9 … da0 db9 … db0 en_a en_b ref out_a out_b vdd vss`.

### Enable states

A channel whose EN is low while the other's is high is in standby: its opamp A is off and its OUT is pulled to VSS, its opamp B runs, and its code is forced to 1023, which steers every leg to DUMP. Its ladder then draws the same current from REF as when it runs, so REF and V_CM do not move when the other channel changes state. Wake timers (rhigh and cap_cmim ramps in `wake_timer`, `spice/drivers.spice`) keep the legs in DUMP for about 1.4 us after EN rises (2.2 us at slow_cold, the timer alone in doc/notes/dual-gmin-wake-timer.md), until opamp A holds VG, and keep opamp A and its bias on for about as long after EN falls, so no leg is on VG while A lets go of it. Both delays are those after a long time in the other state, because each ramp recharges through its resistor while EN sits there: after a short standby the legs leave DUMP sooner. The bias block has a core for each channel, both on while either channel is, and the A outputs steer their current to VDD while off. The logic is a few kit cells around the timers, written by hand in `spice/drivers.spice`, because the flow would buffer every port and has no view of the timers.

| EN_A | EN_B | Channel a | Channel b | Bias and both opamps B | Supply power at typical |
|---|---|---|---|---|---|
| high | high | running | running | on | 750 uW |
| high | low | running | standby | on | 578 uW (larger of the two) |
| low | high | standby | running | on | 578 uW (larger of the two) |
| low | low | off | off | off | 48 nA (938 nA at slow, ss at 125 C) |

Power is at code 512 on the running channels, from `dual_power`. Fast transistors at 125 C, which no locked corner holds, leak several times more than the slow corner with both EN low. With both EN low the ladders draw nothing, so REF rises to 0.877 V and V_CM with it. On a wake from there V_CM follows REF back only through its filter's 1.1 us time constant, and while the wake timer still holds the code at 1023, OUT rises above the output window before it comes down to its code. The time of this wake to 0.5 LSB was not measured on the present circuit. Waking one channel while the other runs is not slowed, because REF sees the same load in standby.

### Window

Two ladders and the divider load the 1 kOhm source, so REFN is 0.821 V instead of 0.848 V, and every term of OUT with it. The dual's nominal line is the single channel's times 0.82109 / 0.84836 = 0.96786 (ideal resistors): 0.184 V + code × 0.6718 mV, code 512 at 0.5278 V. Its code-512 row is taken from that line. R_F and R_INJ of the common core were solved again so that both products keep their window at every corner (D1 and D6 of `doc/design_review.rst`).

### Results

Every locked row of the dual is met at every corner in the clean-clone CI run of 18225fa (`signoff run signoff/dual.toml`), which ended in SIGNOFF OPEN: the one row that fails is the project's DAC-to-DAC crosstalk peak, out of reach and listed in `signoff/pending`. Each figure is the worse channel over the three enable states (both on, a alone, b alone) wherever the state can change it; the core is extracted and the other blocks are schematics, as for the single channel.

| Row | Limit | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|
| Smallest step, both stepping and each alone (`dual_function`, LSB) | ≥ 0.2 | 0.988 | 1.001 | 0.912 | 1.018 |
| Output noise at code 512, worse channel (`dual_noise`, uVrms) | ≤ 60 | 34.3 | 41.0 | 28.7 | 31.6 |
| Output noise, stretch goal (uVrms) | ≤ 40 | 34.3 | **41.0** | 28.7 | 31.6 |
| Code-512 error from 0.5278 V, worst of 30 samples (`dual_static`, mV) | ≤ 30 | 4.42 | | | |
| Span at 1.08 V (`dual_span`, V) | ≥ 0.68 | 0.702 | 0.708 | 0.696 | 0.707 |
| Code 0 at 1.08 V (V) | ≥ 0.15 | 0.177 | 0.181 | 0.174 | 0.179 |
| Code 1023 at 1.08 V (V) | ≤ 0.93 | 0.879 | 0.889 | 0.869 | 0.886 |
| Settling to 0.5 LSB, each channel's full-scale step (`dual_settling`, us) | ≤ 1.5 | 0.70 | 0.87 | 0.86 | 1.15 |
| Phase margin of opamp B, worse buffer (`dual_buffer_loop`, deg) | ≥ 55 | 71.2 | 75.1 | 67.8 | 70.7 |
| Start-up of all four bias currents (`dual_startup`, us) | ≤ 5 | 0.29 | 0.47 | 0.30 | 0.43 |
| Supply power, both on at code 512 (`dual_power`, uW) | ≤ 1200 | 750 | | | |

The noise stretch goal is missed at slow by 1.0 uVrms (a stretch row, so it gates nothing). Within the band each opamp B sees the divider's 8 kOhm and its own 8 kOhm in series, about twice the single channel's source, which adds about 3 uVrms at every corner; the single channel stays at 37.7 uVrms there. Crosstalk, in the dual's nominal LSB of 0.6718 mV, rows of the project:

| Row | Limit | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|
| DC crosstalk: victim at 512, the other at 0 and at 1023 (`dual_static`, LSB) | ≤ 0.25 | 0.0097 | 0.0130 | 0.0060 | 0.0156 |
| DC crosstalk, worst of 30 mismatch samples at typical (LSB) | ≤ 0.25 | 0.026 | | | |
| DAC-to-DAC peak: victim at 512, the other 0 to 1023 and back (`dual_settling`, LSB) | ≤ 1, pending | **2.08** | **1.78** | **2.42** | **2.09** |
| DAC-to-DAC impulse (nV s) | ≤ 0.5 | 0.359 | 0.358 | 0.350 | 0.446 |
| Enable crosstalk peak: victim at 512, the other's EN falls and rises (`dual_function`, LSB) | ≤ 1 | 0.543 | 0.473 | 0.625 | 0.515 |
| Enable crosstalk impulse (nV s, no limit) | | 0.123 | 0.161 | 0.121 | 0.121 |

The targets of the plan stand as stretch rows beside them: DC crosstalk 0.1 LSB is met, enable crosstalk 1 LSB is met, and the DAC-to-DAC target of 0.5 LSB is not. The DAC-to-DAC peak comes from the falling full-scale step: every leg of the stepping channel lands on its VG while its opamp A slews, VG rises by about 60 mV, its ladder draws about 3 uA less, REF rises by about 3 mV behind the 1 kOhm source, and the other channel's ladder current follows at once while its V_CM sits behind the filter. The rising step stays under 0.4 LSB at typical. A larger filter, 203 pF on REF and more capacitance across R_F were tried and none closed it within the settling row (doc/notes/dual-crosstalk-ref-path.md). A faster opamp A or a REF buffer would, and both change blocks that the single channel shares.

## Layout

The core is drawn by `layout/core.py` from the kit's PCells as a common-centroid array of 85 columns by four rows of vertical rppd units at 2 um pitch. Each 8-unit leg takes two column pairs mirrored about the centre column in both active rows, and each 4-unit series arm one pair, so every leg and arm has its centroid at the array's centre. The centre column (42) is a dummy, and VG, OUT and R_INJ's return cross the active rows over it, so no metal lies over an active body. R_F and R_INJ fill columns 38 to 46 of both active rows about the dummy centre column. Both centroids lie on the centre column, and R_F's is 6.2 um and R_INJ's 4.8 um off the centre row, the least that their odd unit counts allow. A full dummy row lies above and below, and a dummy column at each end, all tied to VSS. The 29 switches form one row along the bottom edge, each pair with its two charge dummies beside it, with a dummy switch at each end and substrate ties around them. VG and DUMP run as Metal4 buses over the switch row, tapped at the centre, where the `vg` and `dump` pins are. R_INJ returns to the VSS pin through wide metal of its own. C_F stands to the right of the switch row. The core measures 215.4 um by 412.5 um.

![The drawn core](doc/core_layout.png)

The extraction is capacitance only, so the script computes the metal resistance of each leg's link, of the buses, of R_F, R_INJ and its return, of the OUT wire and of the R-2R arms from its own shapes and the kit's worst-case sheet and via resistance, and prints them (`python3 layout/core.py --report`). The core's configuration holds these figures with four goals. `tests/test_core_placement.py` draws the core and checks that no metal lies over an active body, that every leg's and arm's unit centroid is at the array centre, and that R_F's and R_INJ's lie on the centre column and as close to the centre row as their odd counts allow. R_F's series unit, 82 % of its value, still sits in one row, so R_F's centroid weighted by resistance is 34.3 um off centre.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| REF | input | 0.9 V through 1 kOhm | reference; loaded by 20 kOhm of ladder to V_CM and 39 kOhm of divider |
| D9 to D0 | input | CMOS levels | code, static between updates at up to 500 kS/s; D9 is the MSB |
| EN | input | CMOS levels | high enables; low turns the bias and both opamps off, opens every switch and pulls OUT to VSS |
| OUT | output | 0.19 to 0.90 V | drives 20 pF in parallel with 50 kOhm to VSS |

The subcircuit is `.subckt twigdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd vss` in `spice/twigdac.spice`. With EN low the divider stays on REF and draws about 22 uA from the reference, and the supply draws only the leakage of the off devices: 20 nA at typical, 446 nA at slow (ss, 125 C), 35 nA at fast and 1.3 nA at slow_cold (`dac_powerdown`). Fast transistors at 125 C, which no locked corner holds, leak several times more.

## Using it

The tools are those of this machine's chip image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy (and matplotlib for the datasheet's plots), KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, Icarus Verilog, Yosys and the stock OpenROAD flow under `$FLOW_HOME`, and `signoff`, the sign-off command that runs DRC, LVS and extraction of the drawn core and the benches over corners and mismatch, and holds every figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup test` | checks the tools, installs the Python packages, then runs the tests of the measurement code, the model, the logic scripts and the generated files |
| `make layout` | draws the core into `build/core.gds` (not committed) and renders `doc/core_layout.png` |
| `make typical` | draws the core, then simulates the whole DAC at the typical corner with every bench of a specification row and prints the figures |
| `make dual` | the same for the two-channel DAC, every bench of `signoff/dual.toml` at typical |
| `make signoff` | draws the core, runs `signoff run` on `signoff/core.toml`, then on `signoff/twigdac.toml` and `signoff/dual.toml` side by side, each with at most four runs at once: all corners, 30 mismatch samples, the model, the logic bench and flow, and the planted faults, which is what CI does after `make test` |
| `make decoder` | runs the stock OpenROAD flow on `rtl/decoder.sv` and regenerates the committed `flow/decoder_routed.v` and `spice/decoder.spice` |
| `make ramp` | solves all 1024 codes of the whole DAC at typical and compares them with the model's ramp, outside CI (doc/ramp.md, about 75 CPU-minutes) |
| `make skew` | simulates the drivers alone through the 511 to 512 carry at typical and slow (doc/logic.md) |
| `make plots` | draws the datasheet's plots (transfer, noise, settling, carry glitch) from the last sign-off run, and the last `make ramp` where it has run |
| `make crossings` | runs each block's shortest benches and the carry bench at the four crossings of `doc/crossings.md`, outside CI (about 13 minutes and 30 CPU-minutes on 3 cores) |

`signoff sim signoff/twigdac.toml BENCH --corner NAME` runs one bench at one corner while designing. The whole-DAC benches simulate the extracted core, so `make layout` must have run first.

The estimated wire loads in `spice/twigdac.spice` (VG, VP, OUT, REF and VCMF) and the gate-line loads in `spice/drivers.spice` model the wiring between blocks, which is not drawn yet, so they stay. The core's schematic never carried an estimate, and its own wiring now comes from the extraction.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: `opamp`, `core`, `drivers` (with the dual's `standby` and `wake_timer`), `bias` (its core and outputs, and the dual's `bias_dual`), `cmdiv`, the generated `decoder`, and the top cells `twigdac` and `twigdac_dual`, which wire them |
| `rtl/` | `decoder.sv`, the switch decoder in SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration and SDC for the decoder, the script that runs and times it, the committed routed netlist and the generator that turns it into SPICE (doc/logic.md) |
| `layout/` | `core.py`, the klayout.db script that draws the core and reports its wire resistance |
| `model/` | the Python model of the static errors and noise, and its command bench (doc/model.md) |
| `benches/` | plain ngspice decks, one a bench, with the fixtures of both products (pin inverters, reference, loads), the generated code sequences and loop cuts with their generators, and the decoder's Icarus testbench with its runner |
| `measure/` | the measurements that ngspice's own `meas` can't make (steps and DNL, settling, loop gain by double injection, noise shares and groups, wake-up, the carry glitch, the full ramp, and the dual's static readings, steps, crosstalk and wake in `dual.py` and `dual_transient.py`), run as the benches' post-processing |
| `signoff/` | the configurations of the whole DAC (`twigdac.toml`, kind models, with the core extracted), of the two-channel DAC (`dual.toml`, kind models, the same cells) and of the drawn core (`core.toml`, kind analog), the locked copies of the specification's limits, the list of open items, the crossing corners in `crossings/` and the benches run outside CI in `extra/` |
| `tests/` | pytest tests of `measure/`, `model/`, the logic scripts, the layout script's placement and wiring figures and the generated files; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet with its plots and their script, the design review, the model, the decoder, the full ramp, the crossing runs, the picture of the core and a note on each design failure met so far |

The planted faults and what catches them:

| Fault | Patch | Caught by |
|---|---|---|
| The divider's lower string drawn with 12 units instead of 13 | `tests/faults/cmdiv_short_string.patch` | row `output_low` (code 0 at 0.125 V at typical) |
| One of the four parallel units of R_F left out of the drawn core | `tests/faults/rf_unit_left_out.patch` | row `output_high` (code 1023 at 0.949 V at slow in `signoff sim`) |
| Leg u3's drain bar drawn 10 um too long, onto the switch pair of u5 | `tests/faults/u3_drain_bar_short.patch` | LVS of the core |
| The thermometer decoded with > instead of >=, so every unary leg switches one step late | `tests/faults/logic_thermometer_late.patch` | row `logic_bench` |
| Both bias outputs of the dual's channel b switched by channel a's enable | `tests/faults/bias_b_gated_by_en_a.patch` | row `dual_bias_startup` of `signoff/dual.toml`, with b alone |

## Open items

`signoff/pending` holds one row, `dual:spec:dac_crosstalk_peak`: the DAC-to-DAC crosstalk peak of the two-channel DAC, 1.78 to 2.42 LSB against the project's 1 LSB, which the recorded attempts of doc/notes/dual-crosstalk-ref-path.md show out of reach without a faster opamp A or a REF buffer. It is still run and printed at every corner, and its impulse row is met. Every other row, cell and planted fault of both products is built and met. Not met, with no row in the pending list:

- The dual's noise stretch goal of 40 uVrms at slow (41.0 uVrms), a stretch row.
- The CPU time of CI: 257 CPU-minutes against the aim of 170, and 41.5 minutes on 8 cores against 30 (see below).
- The model's stretch row `inl_yield` got one value of its two: at typical sample 1 the offset-spread deck of the model found no operating point without the transient fallback, and the model refuses such a run. The bias block's new hierarchy renamed its devices, which changes each device's mismatch draw, and the opamp's pull-down shrank in the same change; which of the two tipped the solve was not separated.

Noticed and left as they are:

- Waking the dual from full power-down is slow, because V_CM follows REF back through its 135 pF filter, and OUT rises above the output window while the wake timer holds the code at 1023. No row covers it, and its time to 0.5 LSB was not measured on the present circuit.
- The dual's bias block has a core for each channel instead of the plan's one shared core, so that its operating point converges (doc/notes/dual-gmin-wake-timer.md). It costs about 18 uW.
- The opamps now pull OUT to VSS in about 1 us when disabled, instead of 20 ns, in both products (doc/notes/dual-enable-crosstalk.md).
- The crossings of doc/crossings.md and the full ramp of doc/ramp.md were not run again on the redrawn core. Before it, the carry glitch missed its 2 LSB row at the crossings slow_cold_high and fast_passives_slow (2.06 and 2.15 LSB), and no gate resistor met all crossings (doc/notes/carry-glitch-crossings.md).
- The routed decoder still brings u4's selects up to 0.44 ns after the binary selects at slow (`logic_flow`, `carry_skew_ns`). With ideal switches that skew is worth about 0.5 LSB of glitch, and the equal-depth decoder was not built (doc/notes/carry-glitch.md).
- The 3 ns gate edges cross near mid-supply, so a leg that changes sides is briefly held by two weak switches.
- The charge dummies are 11 um wide because the drawn 10 um dummies left 7 fC at a carry where schematic devices of the same size left -3 fC. Why drawn and schematic dummies differ was not found.
- The layout repairs C1 (fill exclusion over the array) and C4 (shorter dummy rows) of `doc/design_review.rst` are not done. R_F's series unit still sits in one row.
- `benches/opamp_noise.sp` writes R_F and R_INJ out by hand. The model's decks copy them from the extracted core.
- The plan's core table counts 162 ladder units; the ladder has 148, and 164 with R_F and R_INJ.

## CI time

A CI run of 18225fa, `.ci/run` in a clean clone with an empty HOME and a read-only copy of the shared folder beside it, passed in 41.5 minutes on 8 cores and took 257 CPU-minutes in all, set-up and tests included (`/usr/bin/time`). `make signoff` runs the core first, then the single channel and the dual side by side, each with at most four runs at once. `signoff/core.toml` and `signoff/twigdac.toml` ended in SIGNOFF PASS with their four planted faults caught, and `signoff/dual.toml` in SIGNOFF OPEN with only its pending row failing and its planted fault caught. The time of each configuration and its costliest benches comes from the run folders of that run (one ngspice thread a run, so close to its CPU time; eight runs side by side cost each about 40 % more CPU than one alone):

| Configuration | Minutes of simulation | Costliest benches |
|---|---|---|
| `signoff/core.toml` | 3.3 | core_static 3.2 (30 samples) |
| `signoff/twigdac.toml` | 101 | dac_static 34.8 (30 samples), dac_function 27.0, bias_startup 9.2, dac_settling 5.7, dac_wakeup 4.6, model 4.5, dac_carry 4.4 |
| `signoff/dual.toml` | 157 | dual_static 64.5 (34 runs), dual_function 47.3, dual_settling 18.0, dual_buffer_loop 9.4, dual_span 6.2, dual_noise 6.0, dual_power 4.6, dual_startup 1.2 |

The dual's operating points cost the most: each state is solved from zero by gmin stepping, about 20 CPU-seconds with the extracted cores, and `dual_static` solves six states in each of its 34 runs. The aims of 170 CPU-minutes and 30 minutes are therefore not met. The next places to cut are the operating points of `dual_static` (a continuation from one state to the next, which the drivers' cross-coupled gate pairs defeated so far, doc/notes/dual-operating-points.md), the function transients of both products, and the 100 us ramp of `bias_startup`. A machine with 2 cores, with two runs at a time and so less of the 40 %, would need about 110 to 130 minutes, which reaches the 120-minute limit of CI: until the cuts above are made, the dual's configuration is too costly for a 2-core machine.
