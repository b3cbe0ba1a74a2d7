# twigdac

twigdac is a 10-bit voltage-output DAC for the 1.2 V core of an automotive sensor-interface chip on IHP SG13G2. It sets sensor excitation and comparator thresholds. A current-mode R-2R ladder of rppd resistors, fed from a 0.9 V reference, steers its leg currents with NMOS switches either into the virtual ground of an inverting opamp or into a dump node. Both nodes sit at a 0.25 V common mode, so the ladder current does not depend on the code. Every leg also carries a charge dummy on each of the two nodes, and its switch gates are driven through 39 kOhm, so a code change leaves little charge on the output and the major carries stay clean.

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
| R_F | 24.4 kOhm | 1 unit in series with 4 in parallel and a string of 2 beside them |
| R_INJ | 9.33 kOhm | 2 units in parallel with a string of 7 |
| C_F | 1.0 pF | cap_cmim across R_F |
| Divider | 39.0 kOhm, ratio 13/44 | 44 rppd units of 886 Ohm, 10 pF cap_cmim on the tap |
| REF node | 0.848 V | 0.9 V through the bench's 1 kOhm, loaded by ladder and divider |
| V_CM | 0.251 V | |
| Window | 0.191 to 0.903 V | LSB 0.696 mV |
| Opamps A and B | 40 uA input pair, 1200 um by 2 um each side | two-stage Miller, 7.8 pF, 375 uW for the whole DAC |

## Results

Every row of the specification and every row of the project is met at every corner where it applies, in the clean-clone CI run of 55dfcc3 (`signoff run signoff/twigdac.toml` and `signoff run signoff/core.toml`), and both ended in SIGNOFF PASS. The noise stretch goal of 40 uVrms is met at every corner too. In the whole-DAC runs the core (ladder, switches and their charge dummies, R_F, R_INJ, C_F) is the netlist extracted from its layout, with capacitance only, and the opamps, decoder, drivers, bias and divider are transistor-level schematics with junction areas and estimated wire loads. All seeds are fixed, so every run of these sources gives the same figures. `doc/datasheet.md` gives every figure at every corner, with its bench and netlist.

| Row | Limit | Worst over the corners | Where |
|---|---|---|---|
| Smallest step over the code sequence (`dac_function`) | at least 0.2 LSB | 0.861 LSB | fast |
| Output noise, 100 Hz to 100 kHz, code 512 (`dac_noise`) | at most 60 uVrms | 37.4 uVrms | slow |
| Output noise stretch goal (`dac_noise`) | at most 40 uVrms | 37.4 uVrms | slow |
| DNL at the major carries (`dac_static`) | at most 0.8 LSB | 0.514 LSB | worst of 30 samples |
| Code-512 error (`dac_static`) | at most 30 mV | 5.08 mV | worst of 30 samples |
| Span at 1.08 V (`dac_span`) | at least 0.68 V | 0.708 V | fast |
| Output at code 0 and at code 1023, 1.08 V (`dac_span`) | 0.15 to 0.93 V | 0.188 V, 0.910 V | fast, slow |
| Settling to 0.5 LSB, full-scale step (`dac_settling`) | at most 1.5 us | 1.22 us | slow_cold |
| Phase margin of A and of B (`main_loop`, `buffer_loop`) | at least 55 deg | 61.3 deg, 67.9 deg | fast |
| Bias start-up (`bias_startup`) | at most 5 us | 0.40 us | slow |
| Supply power at code 512 (`dac_power`) | at most 600 uW | 375 uW | typical |
| Model against transistors, noise at code 512 (`model`) | at most 1.5 dB | 0.122 dB | typical sample 1 |
| Model draws with INL within 1 LSB (`model`, stretch) | at least 95 % | 100 % | both samples |
| Decoder bench failures and unknown outputs (`logic_bench`) | 0 | 0 and 0 | RTL and routed netlist |
| Routing violations, setup and hold slack (`logic_flow`) | 0, at least 0 ns | 0, 0.454 ns, 0.047 ns | slow and fast Liberty |
| DNL at the major carries of the core alone (`core_static`) | at most 0.8 LSB | 0.394 LSB | worst of 30 samples |
| DRC and LVS of the core | clean, match | 0 errors, 220 devices and 34 ports | layout |

The project holds a few more figures with rows of its own, which fail CI like the specification's:

| Project row | Limit | Worst over the corners | Where |
|---|---|---|---|
| Output noise at code 0, the noisiest code (`dac_noise`) | at most 45 uVrms | 41.6 uVrms | slow |
| Glitch peak at the 511/512 and 767/768 carries, both directions (`dac_carry`) | at most 2 LSB | 1.46 LSB | slow_cold |
| Glitch impulse at the same carries (`dac_carry`) | at most 0.3 nV s | 0.101 nV s | fast |
| Model against transistors by group: opamp A, opamp B, divider, core resistors (`model`) | at most 0.5 dB each | 0.007, 0.036, 0.124, 0.141 dB | slow_cold, slow, fast, fast |
| R_INJ's return and R_F's series metal (`core_wiring`, goals) | at most 7 Ohm and 12 Ohm | 5.95 Ohm, 10.33 Ohm | drawn metal |
| Link spread and bus drop (`core_wiring`, goals) | at most 60 Ohm and 0.2 mV | 9.49 Ohm, 0.015 mV | drawn metal |

The glitch peak is the largest deviation of OUT from its final value, so about 1 LSB of it is the code step itself. The glitch came from the charge of the switch gates, not from the decoder's skew (doc/notes/carry-glitch.md). Supply rejection at code 512 is 57 dB at 1 kHz and 46 dB at 100 kHz at worst over the corners (`dac_psrr`, no limit).

The model (doc/model.md) agrees with the transistors' noise within 0.13 dB in total and within 0.15 dB in each of its four groups. Its nominal ramp lay within 0.07 mV of the full 1024-code ramp on transistors at typical (doc/ramp.md), in a run made before the opamps were resized for noise. The decoder is routed by the stock OpenROAD flow and simulated as SPICE of kit cells in every whole-DAC bench (doc/logic.md).

Every block's shortest benches, and the carry bench, were also run once outside CI at four crossings of process, supply, temperature and passives (fast transistors at 1.08 V and 125 C, slow at 1.32 V and -40 C, and each process with the other's passives), on the extracted core with the routed decoder. Every row with a limit is met there except the glitch peak at the two 1.32 V, −40 C crossings (2.06 and 2.15 LSB against 2 LSB), and `dac_wakeup` gave no figure at slow_cold_high, where ngspice stalled during the supply ramp. `doc/crossings.md` has the table and doc/notes/carry-glitch-crossings.md the runs behind the glitch.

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

The subcircuit is `.subckt twigdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd vss` in `spice/twigdac.spice`. With EN low the divider stays on REF and draws about 22 uA from the reference, and the supply draws only the leakage of the off devices: 21 nA at typical, 447 nA at slow (125 C) and 1.4 nA at slow_cold (`dac_powerdown`).

## Using it

The tools are those of this machine's chip image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy (and matplotlib for the datasheet's plots), KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, Icarus Verilog, Yosys and the stock OpenROAD flow under `$FLOW_HOME`, and `signoff`, the sign-off command that runs DRC, LVS and extraction of the drawn core and the benches over corners and mismatch, and holds every figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup test` | checks the tools, installs the Python packages, then runs the tests of the measurement code, the model, the logic scripts and the generated files |
| `make layout` | draws the core into `build/core.gds` (not committed) and renders `doc/core_layout.png` |
| `make typical` | draws the core, then simulates the whole DAC at the typical corner with every bench of a specification row and prints the figures |
| `make signoff` | draws the core, then runs `signoff run` on `signoff/core.toml` and `signoff/twigdac.toml` with at most four runs at once: all corners, 30 mismatch samples, the model, the logic bench and flow, and the planted faults, which is what CI does after `make test` |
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
| `spice/` | one subcircuit a file: `opamp`, `core`, `drivers`, `bias`, `cmdiv`, the generated `decoder`, and the top cell `twigdac`, which only wires them |
| `rtl/` | `decoder.sv`, the switch decoder in SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration and SDC for the decoder, the script that runs and times it, the committed routed netlist and the generator that turns it into SPICE (doc/logic.md) |
| `layout/` | `core.py`, the klayout.db script that draws the core and reports its wire resistance |
| `model/` | the Python model of the static errors and noise, and its command bench (doc/model.md) |
| `benches/` | plain ngspice decks, one a bench, with the shared fixture (pin inverters, reference, load), two generated files with their generators, and the decoder's Icarus testbench with its runner |
| `measure/` | the measurements that ngspice's own `meas` can't make (steps and DNL, settling, loop gain by double injection, noise shares and groups, wake-up, the carry glitch, the full ramp), run as the benches' post-processing |
| `signoff/` | the configurations of the whole DAC (`twigdac.toml`, kind models, with the core extracted) and of the drawn core (`core.toml`, kind analog), the locked copies of the specification's limits, the list of open items, the crossing corners in `crossings/` and the benches run outside CI in `extra/` |
| `tests/` | pytest tests of `measure/`, `model/`, the logic scripts, the layout script's placement and wiring figures and the generated files; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet with its plots and their script, the design review, the model, the decoder, the full ramp, the crossing runs, the picture of the core and a note on each design failure met so far |

The planted faults and what catches them:

| Fault | Patch | Caught by |
|---|---|---|
| The divider's lower string drawn with 12 units instead of 13 | `tests/faults/cmdiv_short_string.patch` | row `output_low` (code 0 at 0.125 V at typical) |
| One of the four parallel units of R_F left out of the drawn core | `tests/faults/rf_unit_left_out.patch` | row `output_high` (code 1023 at 0.949 V at slow in `signoff sim`) |
| Leg u3's drain bar drawn 10 um too long, onto the switch pair of u5 | `tests/faults/u3_drain_bar_short.patch` | LVS of the core |
| The thermometer decoded with > instead of >=, so every unary leg switches one step late | `tests/faults/logic_thermometer_late.patch` | row `logic_bench` |

## Open items

`signoff/pending` holds one row, `second_channel`: the two-channel DAC `twigdac_dual`, which shares the bias and the common-mode divider, is not built yet. Its locked limits are copied as `signoff/dual.limits.toml`, and no configuration includes them yet. Every row, cell and planted fault of the single channel is built, and every row with a limit is met, the noise stretch goal included. Noticed and left as they are:

- The carry glitch misses its 2 LSB row at the crossings slow_cold_high and fast_passives_slow (1.32 V, −40 C), which are not locked corners. The gate edges follow the 39 kOhm rhigh, and the cold, high-supply crossings want a faster edge while the hot, low-supply one wants a slower one. No resistor tried met all of them (doc/notes/carry-glitch-crossings.md).
- The routed decoder still brings u4's selects up to 0.44 ns after the binary selects at slow (`logic_flow`, `carry_skew_ns`). With ideal switches that skew is worth about 0.5 LSB of glitch, and the equal-depth decoder was not built (doc/notes/carry-glitch.md).
- The 3 ns gate edges cross near mid-supply, so a leg that changes sides is briefly held by two weak switches. At slow_cold the node of leg u4 rises by 67 mV for a few nanoseconds at the 511 to 512 carry.
- The charge dummies are 11 um wide because the drawn 10 um dummies left 7 fC at a carry where schematic devices of the same size left -3 fC. One micrometre of dummy width moves a carry by about 7 fC, about 2 LSB at fast. Why drawn and schematic dummies differ was not found.
- The worst DNL at a major carry over the 30 samples rose from 0.343 to 0.514 LSB with this design, against 0.8 LSB. The extracted core gained devices, which changes which draw each device takes, and that was not separated from a change in the circuit. Without mismatch the DNL is 0.082 LSB at typical.
- The code-512 error without mismatch is +1.79 mV at typical (`signoff sim signoff/twigdac.toml dac_static --corner typical --samples 0`), inside the plan's 2 mV budget for the systematic part. The full ramp of doc/ramp.md (+2.42 mV) was run before the opamps were resized and has not been run again.
- Settling at slow_cold grew from 1.01 to 1.22 us and the wake-up there from 1.21 to 1.34 us, because the output stage also charges the larger Miller capacitor.
- The layout repairs C1 (fill exclusion over the array) and C4 (shorter dummy rows) of `doc/design_review.rst` wait for the layout work that follows the second channel. R_F's series unit still sits in one row.
- `benches/opamp_noise.sp` writes R_F and R_INJ out by hand. The model's decks now copy them from the extracted core.
- The plan's core table counts 162 ladder units; the ladder has 148, and 162 includes R_F and R_INJ.

## CI time

A CI run of 2149b23, `.ci/run` in a clean clone with an empty HOME and a read-only copy of the shared folder beside it, passed in 27.7 minutes on 8 cores and took 105 CPU-minutes in all, set-up and tests included (`/usr/bin/time`). Both `signoff/core.toml` and `signoff/twigdac.toml` ended in SIGNOFF PASS, and all four planted faults were caught. Its figures equal those of the tables above and of the datasheet, which were taken from a clean-clone run of 55dfcc3 with the same circuits and benches (25.7 minutes and 98 CPU-minutes). A run of 8f0055e, also the same, ran eight benches at once and took 16.3 minutes and 113 CPU-minutes, so `make signoff` runs at most four at once. The time of each bench comes from its run folders in the run of 2149b23 (one ngspice thread a run, so close to its CPU time; the flow uses up to three threads):

| Bench | Runs | Minutes |
|---|---|---|
| dac_static | 30 samples | 33.0 |
| dac_function | 4 corners | 25.0 |
| bias_startup | 4 corners | 9.4 |
| dac_wakeup | 4 corners | 6.3 |
| dac_settling | 4 corners | 5.5 |
| model | 4 corners, 2 samples | 4.7 |
| dac_carry | 4 corners | 3.5 |
| core_static | 30 samples | 3.0 |
| buffer_loop | 4 corners | 2.5 |
| dac_noise | 4 corners | 2.4 |
| logic_flow | once | 1.5 |
| main_loop, dac_span | 8 | 2.4 |
| dac_powerdown, dac_power, dac_psrr, opamp_noise, cmdiv_ac, core_wiring, logic_bench | 22 | 2.1 |
| planted faults | 4 | about 1.5 |

The routed decoder and the extracted core make `dac_static` and `dac_function` the costliest benches. CPU time on this machine moves by up to 40 % with the number of simulations running beside it (one sample of `dac_static` took 56 CPU-seconds alone and 67 to 93 with eight at once), and the same sources took 98 and 105 CPU-minutes in two clean runs. The aim of 100 CPU-minutes is therefore not met reliably. The next places to cut are the 70 us transient of `dac_wakeup`, whose EN cycle could be much shorter, the 20 ns step cap of `dac_function`, and the 100 us ramp of `bias_startup`. A machine with 2 cores would need about 55 minutes.
