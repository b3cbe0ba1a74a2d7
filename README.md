# twigdac

twigdac is a 10-bit voltage-output DAC for the 1.2 V core of an automotive sensor-interface chip on IHP SG13G2. It sets sensor excitation and comparator thresholds. A current-mode R-2R ladder of rppd resistors, fed from a 0.9 V reference, steers its leg currents with NMOS switches either into the virtual ground of an inverting opamp or into a dump node. Both nodes sit at a 0.25 V common mode, so the ladder current does not depend on the code.

The circuit is the biased inverting opamp (Low power data converters for specific applications, Section 4.2.1). An rppd resistor R_INJ from the virtual ground to ground sinks a fixed injection current, which lifts the output window to about 0.19 to 0.90 V while the PMOS input pairs stay close to the low rail and the NMOS switches get full gate drive. The common mode is divided from the reference, so every term of the transfer scales with the reference and the window holds over temperature.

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
| R_F | 24.0 kOhm | 1 unit in series with 5 in parallel |
| R_INJ | 9.23 kOhm | 2 units in parallel with a string of 6 |
| C_F | 1.0 pF | cap_cmim across R_F |
| Divider | 39.0 kOhm, ratio 13/44 | 44 rppd units of 886 Ohm, 10 pF cap_cmim on the tap |
| REF node | 0.848 V | 0.9 V through the bench's 1 kOhm, loaded by ladder and divider |
| V_CM | 0.2506 V | |
| Window | 0.191 to 0.904 V | LSB 0.697 mV |

## Results

Every row of the specification is met at every corner where it applies, in the last CI run of `signoff run signoff/twigdac.toml` and `signoff run signoff/core.toml` in a clean clone. In the whole-DAC runs the core (ladder, switches, R_F, R_INJ, C_F) is the netlist extracted from its layout, with capacitance only, and the opamps, decoder, drivers, bias and divider are transistor-level schematics with junction areas and estimated wire loads. All seeds are fixed, so every run of these sources gives the same figures. `doc/datasheet.md` gives every figure at every corner, with its bench and netlist.

| Row | Limit | Worst over the corners | Where |
|---|---|---|---|
| Smallest step over the code sequence (`dac_function`) | at least 0.2 LSB | 0.781 LSB | fast |
| Output noise, 100 Hz to 100 kHz, code 512 (`dac_noise`) | at most 60 uVrms | 45.9 uVrms | slow |
| DNL at the major carries (`dac_static`) | at most 0.8 LSB | 0.343 LSB | worst of 30 samples |
| Code-512 error (`dac_static`) | at most 30 mV | 6.70 mV | worst of 30 samples |
| Span at 1.08 V (`dac_span`) | at least 0.68 V | 0.708 V | fast |
| Output at code 0 and at code 1023, 1.08 V (`dac_span`) | 0.15 to 0.93 V | 0.189 V, 0.911 V | fast, slow |
| Settling to 0.5 LSB, full-scale step (`dac_settling`) | at most 1.5 us | 1.01 us | slow_cold |
| Phase margin of A and of B (`main_loop`, `buffer_loop`) | at least 55 deg | 62.6 deg, 80.8 deg | fast |
| Bias start-up (`bias_startup`) | at most 5 us | 0.41 us | slow |
| Supply power at code 512 (`dac_power`) | at most 600 uW | 326 uW | typical |
| Model against transistors, noise at code 512 (`model`) | at most 1.5 dB | 0.100 dB | typical sample 1 |
| Model draws with INL within 1 LSB (`model`, stretch) | at least 95 % | 100 % | both samples |
| Decoder bench failures and unknown outputs (`logic_bench`) | 0 | 0 and 0 | RTL and routed netlist |
| Routing violations, setup and hold slack (`logic_flow`) | 0, at least 0 ns | 0, 0.454 ns, 0.047 ns | slow and fast Liberty |
| DNL at the major carries of the core alone (`core_static`) | at most 0.8 LSB | 0.384 LSB | worst of 30 samples |
| DRC and LVS of the core | clean, match | 0 errors, 192 devices and 34 ports | layout |
| Output noise stretch goal (`dac_noise`) | at most 40 uVrms | 45.9 uVrms, missed | slow |

The model (doc/model.md) agrees with the transistors' noise within 0.1 dB, and its nominal ramp lies within 0.07 mV of the full 1024-code ramp on transistors at typical (doc/ramp.md). The decoder is routed by the stock OpenROAD flow and simulated as SPICE of kit cells in every whole-DAC bench (doc/logic.md).

Every block's shortest benches were also run once outside CI at four crossings of process, supply, temperature and passives (fast transistors at 1.08 V and 125 C, slow at 1.32 V and -40 C, and each process with the other's passives), on the schematic before the core was drawn. Every row was met there; `doc/crossings.md` has the table.

## Layout

The core is drawn by `layout/core.py` from the kit's PCells as a common-centroid array of 83 columns by four rows of vertical rppd units at 2 um pitch. Each 8-unit leg takes two column pairs mirrored about the centre column in both active rows, and each 4-unit series arm one pair, so every leg and arm has its centroid at the array's centre. R_F and R_INJ sit in columns 38 to 44 next to the centre. A full dummy row lies above and below, and a dummy column at each end, all tied to VSS. The 29 switches form one row along the bottom edge with a dummy switch at each end and substrate ties around them. VG and DUMP run as Metal4 buses over the switch row, tapped at the centre, where the `vg` and `dump` pins are. C_F stands to the right of the switch row.

![The drawn core](doc/core_layout.png)

The extraction is capacitance only, so the script computes each leg's link resistance and the drop along the buses from its own shapes and the kit's worst-case sheet and via resistance, and prints them (`python3 layout/core.py --report`). The core's configuration holds these figures with two goals.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| REF | input | 0.9 V through 1 kOhm | reference; loaded by 20 kOhm of ladder to V_CM and 39 kOhm of divider |
| D9 to D0 | input | CMOS levels | code, static between updates at up to 500 kS/s; D9 is the MSB |
| EN | input | CMOS levels | high enables; low turns the bias and both opamps off, opens every switch and pulls OUT to VSS |
| OUT | output | 0.19 to 0.90 V | drives 20 pF in parallel with 50 kOhm to VSS |

The subcircuit is `.subckt twigdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd vss` in `spice/twigdac.spice`. With EN low the divider stays on REF and draws about 22 uA from the reference, and the supply draws only the leakage of the off devices: 20 nA at typical, 394 nA at slow (125 C) and 1.3 nA at slow_cold (`dac_powerdown`).

## Using it

The tools are those of this machine's chip image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy (and matplotlib for the datasheet's plots), KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, Icarus Verilog, Yosys and the stock OpenROAD flow under `$FLOW_HOME`, and `signoff`, the sign-off command that runs DRC, LVS and extraction of the drawn core and the benches over corners and mismatch, and holds every figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup test` | checks the tools, installs the Python packages, then runs the tests of the measurement code, the model, the logic scripts and the generated files |
| `make layout` | draws the core into `build/core.gds` (not committed) and renders `doc/core_layout.png` |
| `make typical` | draws the core, then simulates the whole DAC at the typical corner with every bench of a specification row and prints the figures |
| `make signoff` | draws the core, then runs `signoff run` on `signoff/core.toml` and `signoff/twigdac.toml`: all corners, 30 mismatch samples, the model, the logic bench and flow, and the planted faults, which is what CI does after `make test` |
| `make decoder` | runs the stock OpenROAD flow on `rtl/decoder.sv` and regenerates the committed `flow/decoder_routed.v` and `spice/decoder.spice` |
| `make ramp` | solves all 1024 codes of the whole DAC at typical and compares them with the model's ramp, outside CI (doc/ramp.md, about 75 CPU-minutes) |
| `make skew` | simulates the drivers alone through the 511 to 512 carry at typical and slow (doc/logic.md) |
| `make plots` | draws the datasheet's plots from the last sign-off run (and the last `make ramp`) |
| `make crossings` | runs each block's shortest benches at the four crossings of `doc/crossings.md`, outside CI (about 20 minutes on 3 cores) |

`signoff sim signoff/twigdac.toml BENCH --corner NAME` runs one bench at one corner while designing. The whole-DAC benches simulate the extracted core, so `make layout` must have run first.

The estimated wire loads in `spice/twigdac.spice` (VG, VP, OUT, REF and VCMF) and the gate-line loads in `spice/drivers.spice` model the wiring between blocks, which is not drawn yet, so they stay. The core's schematic never carried an estimate, and its own wiring now comes from the extraction.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: `opamp`, `core`, `drivers`, `bias`, `cmdiv`, the generated `decoder`, and the top cell `twigdac`, which only wires them |
| `rtl/` | `decoder.sv`, the switch decoder in SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration and SDC for the decoder, the script that runs and times it, the committed routed netlist and the generator that turns it into SPICE (doc/logic.md) |
| `layout/` | `core.py`, the klayout.db script that draws the core and reports its wire resistance |
| `model/` | the Python model of the static errors and noise, and its command bench (doc/model.md) |
| `benches/` | plain ngspice decks, one a bench, with the shared fixture (pin inverters, reference, load), two generated files with their generators, and the decoder's Icarus testbench with its runner |
| `measure/` | the measurements that ngspice's own `meas` can't make (steps and DNL, settling, loop gain by double injection, noise shares, wake-up, the full ramp), run as the benches' post-processing |
| `signoff/` | the configurations of the whole DAC (`twigdac.toml`, kind models, with the core extracted) and of the drawn core (`core.toml`, kind analog), the locked copies of the specification's limits, the list of open items, the crossing corners in `crossings/` and the benches run outside CI in `extra/` |
| `tests/` | pytest tests of `measure/`, `model/`, the logic scripts and the generated files; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet with its plots and their script, the design review, the model, the decoder, the full ramp, the crossing runs, the picture of the core and a note on each design failure met so far |

The planted faults and what catches them:

| Fault | Patch | Caught by |
|---|---|---|
| The divider's lower string drawn with 12 units instead of 13 | `tests/faults/cmdiv_short_string.patch` | row `output_low` (code 0 at 0.125 V at typical) |
| One of the five parallel units of R_F left out of the drawn core | `tests/faults/rf_unit_left_out.patch` | row `output_high` (code 1023 above 0.93 V); the model reads R_F as 25.0 kOhm |
| Leg u3's drain bar drawn 10 um too long, onto the switch pair of u5 | `tests/faults/u3_drain_bar_short.patch` | LVS of the core |
| The thermometer decoded with > instead of >=, so every unary leg switches one step late | `tests/faults/logic_thermometer_late.patch` | row `logic_bench` |

## Open items

`signoff/pending` is empty: every row, cell and planted fault of the specification is built, and every row with a limit is met. The noise stretch goal of 40 uVrms is missed at slow (45.9 uVrms), where the divider's source resistance is the largest share after the two opamps. Noticed and left as they are:

- The decoder routed by the stock flow spreads the switch edges at the 511 to 512 carry by up to 245 ps at slow, four times the hand-written decoder of the first cut (doc/logic.md). No row measures the glitch.
- The code-512 error without mismatch is +2.42 mV at typical, above the plan's 2 mV budget for the systematic part (doc/ramp.md).
- The crossing runs of `doc/crossings.md` were made on the schematic before the core was drawn and the decoder routed.
- `benches/opamp_noise.sp` and the model's nominal deck write R_F and R_INJ out by hand rather than from the core.
- The plan's core table counts 162 ladder units; the ladder has 148, and 162 includes R_F and R_INJ.

A CI run of 36a7a81, `.ci/run` in a clean clone with an empty HOME, passed in 8.6 minutes on 8 cores and took 60 CPU-minutes in all, set-up and tests included (`/usr/bin/time`). Both `signoff/core.toml` and `signoff/twigdac.toml` ended in SIGNOFF PASS, and all four planted faults were caught. Its figures equal those of the tables above and of the datasheet. The time of each bench comes from its run folders in that run (one ngspice thread a run, so close to its CPU time; the flow uses up to three threads):

| Bench | Runs | Minutes |
|---|---|---|
| dac_static | 30 samples | 20.3 |
| dac_function | 4 corners | 14.8 |
| bias_startup | 4 corners | 4.3 |
| dac_settling | 4 corners | 3.8 |
| dac_wakeup | 4 corners | 3.1 |
| model | 4 corners, 2 samples | 2.4 |
| dac_noise | 4 corners | 2.3 |
| core_static | 30 samples | 2.3 |
| buffer_loop | 4 corners | 1.9 |
| main_loop | 4 corners | 1.1 |
| logic_flow | once | 1.0 |
| dac_span, dac_power, dac_powerdown, opamp_noise, cmdiv_ac, core_wiring, logic_bench | 22 | 1.6 |
| planted faults | 4 | under 1 |

The routed decoder and the extracted core make `dac_static` and `dac_function` the costliest benches. The clean-clone runs of d6968f7 and 4163ca9, with the same benches and the same figures, took 12.2 minutes and 86 CPU-minutes, and 13.2 minutes and 95 CPU-minutes, on this machine, so the budget is best taken from the larger figure: a smaller machine with 2 cores would need about 50 minutes.
