# twigdac

twigdac is a 10-bit voltage-output DAC for the 1.2 V core of an automotive sensor-interface chip on IHP SG13G2. It sets sensor excitation and comparator thresholds. A current-mode R-2R ladder of rppd resistors, fed from a 0.9 V reference, steers its leg currents with NMOS switches either into the virtual ground of an inverting opamp or into a dump node. Both nodes sit at a 0.25 V common mode, so the ladder current does not depend on the code.

The circuit is the biased inverting opamp (Low power data converters for specific applications, Section 4.2.1). An rppd resistor R_INJ from the virtual ground to ground sinks a fixed injection current, which lifts the output window to about 0.19 to 0.90 V while the PMOS input pairs stay close to the low rail and the NMOS switches get full gate drive. The common mode is divided from the reference, so every term of the transfer scales with the reference and the window holds over temperature.

## Block diagram

```
 REF ─┬──────────── core: 7 unary legs + 7-bit R-2R, 14 NMOS switch pairs ─┬── VG ──┬── R_INJ ── VSS
      │                         ▲ gate pairs                              │        ├── opamp A (−) ── OUT
      │                  drivers: 3-to-7 decoder, EN gating ◄── D[9:0]    │        └── R_F ∥ C_F ── OUT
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

Figures from the last CI run of `signoff run signoff/twigdac.toml` and `signoff run signoff/core.toml` in a clean clone (all seeds are fixed, so every run of these sources gives the same figures). In the whole-DAC runs the core (ladder, switches, R_F, R_INJ, C_F) is the netlist extracted from its layout, with capacitance only, and the opamps, drivers, bias and divider are transistor-level schematics with junction areas and estimated wire loads. Corners: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 125 C, passives wcs; fast is ff, 1.32 V, -40 C, passives bcs; slow_cold is ss, 1.08 V, -40 C, passives wcs. Every row with a limit is met at every corner where it applies.

| Row | Limit | typical | slow | fast | slow_cold | Netlist |
|---|---|---|---|---|---|---|
| Smallest step over the code sequence (dac_function) | at least 0.2 LSB | 0.912 | 0.924 | 0.781 | 0.949 | extracted core |
| Output noise, 100 Hz to 100 kHz, code 512 (dac_noise) | at most 60 uVrms | 38.0 | 45.9 | 31.6 | 35.4 | extracted core |
| DNL at the major carries, 30 mismatch samples (dac_static) | at most 0.8 LSB | 0.310 worst | | | | extracted core |
| Code-512 error, 30 mismatch samples (dac_static) | at most 30 mV | 5.31 worst | | | | extracted core |
| Span at 1.08 V (dac_span) | at least 0.68 V | 0.713 | 0.716 | 0.708 | 0.716 | extracted core |
| Output at code 0, 1.08 V (dac_span) | at least 0.15 V | 0.191 | 0.195 | 0.189 | 0.193 | extracted core |
| Output at code 1023, 1.08 V (dac_span) | at most 0.93 V | 0.904 | 0.911 | 0.897 | 0.909 | extracted core |
| Settling to 0.5 LSB, full-scale step (dac_settling) | at most 1.5 us | 0.59 | 0.74 | 0.73 | 1.01 | extracted core |
| Phase margin of A at code 1023 (main_loop) | at least 55 deg | 71.6 | 78.9 | 62.6 | 72.3 | extracted core |
| Phase margin of B, worse of codes 0 and 1023 (buffer_loop) | at least 55 deg | 85.6 | 89.2 | 80.8 | 88.3 | extracted core |
| Bias start-up, worst of three cases (bias_startup) | at most 5 us | 0.24 | 0.39 | 0.25 | 0.38 | extracted core |
| Supply power at code 512 (dac_power) | at most 600 uW | 326 | | | | extracted core |
| Output noise stretch goal (dac_noise) | at most 40 uVrms | 38.0 | 45.9 | 31.6 | 35.4 | extracted core; missed at slow |
| Output noise at code 0, the noisiest code (dac_noise) | none | 42.8 uVrms | 51.3 | 35.6 | 39.9 | extracted core |
| Wake-up to 0.5 LSB (dac_wakeup) | none | 0.96 us | 1.24 us | 0.70 us | 1.14 us | extracted core |
| Opamp input noise, band average (opamp_noise) | none | 16.9 nV/rtHz | 20.4 | 14.0 | 15.9 | schematic (opamp alone) |
| Common-mode filter corner (cmdiv_ac) | none | 1.85 MHz | 1.52 MHz | 2.28 MHz | 1.56 MHz | schematic (divider alone) |

The core on its own, with VG, DUMP and OUT held at the common mode:

| Row | Limit | Figure | Source |
|---|---|---|---|
| DNL at the major carries of the current into VG, 30 mismatch samples at typical (core_static) | at most 0.8 LSB | 0.384 worst | extracted core |
| Spread of link resistance between the 15 legs (core_wiring) | under 60 Ohm | 10.1 Ohm | drawn metal, worst-case sheet resistance |
| Largest link resistance of a leg (core_wiring) | none | 75.1 Ohm | drawn metal |
| Largest bus drop that a leg sees on VG or DUMP (core_wiring) | under 0.2 mV | 0.014 mV | drawn metal |
| Wiring capacitance on VG (core_wiring) | none | 118 fF | extracted core |
| DRC errors, KLayout deck | zero | 0 | layout |
| LVS, Magic and netgen | match | 192 devices and 34 ports match | layout |
| Area | none | 206.7 um by 398.5 um (82,368 um2) | layout |

The divider's share of the output noise is 15.6 uVrms at typical and 18.7 at slow, the largest single share after the two opamps (22.9 and 22.5 uVrms each at typical). Settling is slowest at slow_cold, where the rising step takes 1.01 us. The decoder RTL and the model are not built yet, so their rows stand in `signoff/pending`.

Every block's shortest benches were also run once outside CI at four crossings of process, supply, temperature and passives (fast transistors at 1.08 V and 125 C, slow at 1.32 V and -40 C, and each process with the other's passives). Every row was met there, on the schematic; `doc/crossings.md` has the table.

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

The subcircuit is `.subckt twigdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd vss` in `spice/twigdac.spice`. With EN low the divider stays on REF and draws about 22 uA from the reference; the supply draws only the leakage of the off devices. Block simulations put it at a few nA at 27 C and up to about 170 nA for each opamp at 125 C (doc/notes/bias-powerdown-leakage.md); the whole DAC has not been run in power-down at every corner.

## Using it

The tools are those of this machine's chip image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, and `signoff`, the sign-off command that runs DRC, LVS and extraction of the drawn core and the benches over corners and mismatch, and holds every figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup test` | checks the tools, installs the Python packages, then runs the tests of the measurement code and of the generated bench files |
| `make layout` | draws the core into `build/core.gds` (not committed) and renders `doc/core_layout.png` |
| `make typical` | draws the core, then simulates the whole DAC at the typical corner with every bench of a specification row and prints the figures (about 6 minutes on 8 cores, set by `dac_function`) |
| `make signoff` | draws the core, then runs `signoff run` on `signoff/core.toml` and `signoff/twigdac.toml`: all corners, 30 mismatch samples and the planted faults, which is what CI does after `make test` |
| `make crossings` | runs each block's shortest benches at the four crossings of `doc/crossings.md`, outside CI (about 20 minutes on 3 cores) |

`signoff sim signoff/twigdac.toml BENCH --corner NAME` runs one bench at one corner while designing. The whole-DAC benches simulate the extracted core, so `make layout` must have run first.

The estimated wire loads in `spice/twigdac.spice` (VG, VP, OUT, REF and VCMF) and the gate-line loads in `spice/drivers.spice` model the wiring between blocks, which is not drawn yet, so they stay. The core's schematic never carried an estimate, and its own wiring now comes from the extraction.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: `opamp`, `core`, `drivers`, `bias`, `cmdiv`, and the top cell `twigdac`, which only wires them |
| `layout/` | `core.py`, the klayout.db script that draws the core and reports its wire resistance |
| `benches/` | plain ngspice decks, one a bench, with the shared fixture (pin inverters, reference, load) and two generated files with their generators |
| `measure/` | the measurements that ngspice's own `meas` can't make (steps and DNL, settling, loop gain by double injection, noise shares, wake-up), run as the benches' post-processing |
| `signoff/` | the configurations of the whole DAC (`twigdac.toml`, kind models, with the core extracted) and of the drawn core (`core.toml`, kind analog), the locked copies of the specification's limits, the list of open items, and the crossing corners in `crossings/` |
| `tests/` | pytest tests of `measure/` and of the generated bench files; `tests/faults/` holds the planted faults, one in the divider's schematic and one in the layout script |
| `doc/` | the design review, the crossing runs, the picture of the core and a note on each design failure met so far |

The planted faults and what catches them:

| Fault | Patch | Caught by |
|---|---|---|
| The divider's lower string drawn with 12 units instead of 13 | `tests/faults/cmdiv_short_string.patch` | row `output_low` (code 0 at 0.125 V at typical) |
| Leg u3's drain bar drawn 10 um too long, onto the switch pair of u5 | `tests/faults/u3_drain_bar_short.patch` | LVS of the core |

## Open items

`signoff/pending` lists what is not built yet: the Python model of static errors and noise, the decoder RTL with its bench and flow, and the two planted faults that come with them.

The last CI run, `.ci/run` in a clean clone of this tree with an empty HOME, passed in 13.2 minutes on 8 cores and took 94 CPU-minutes in all, set-up and tests included. `signoff/core.toml` ended in SIGNOFF PASS, and `signoff/twigdac.toml` in SIGNOFF OPEN with only the rows of the model and the logic open. Its figures equal those of the tables above. The time of each bench comes from its run folders in that run (one ngspice thread a run, so close to its CPU time):

| Bench | Runs | CPU minutes |
|---|---|---|
| dac_static | 30 samples | 22.0 |
| dac_function | 4 corners | 20.8 |
| bias_startup | 4 corners | 15.6 |
| dac_settling | 4 corners | 12.3 |
| dac_wakeup | 4 corners | 9.1 |
| dac_noise | 4 corners | 5.9 |
| core_static | 30 samples | 3.0 |
| buffer_loop | 4 corners | 2.1 |
| main_loop, dac_span, dac_power, opamp_noise, cmdiv_ac, core_wiring | 21 | 3.2 |
| planted faults (dac_span at 4 corners, the faulty core's checks) | 2 | about 1 |

The extracted core doubled the cost of the transient benches against the schematic (`dac_wakeup` 9.1 against 4.7 CPU-minutes), because every rppd body becomes a net of its own (doc/notes/extracted-resistor-bodies.md). A smaller machine with 2 cores would need about 50 minutes. The aim is under 100 CPU-minutes, so the model and the logic flow have about 6 CPU-minutes left unless other benches get cheaper.
