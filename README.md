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
| Ladder | 20 kOhm input resistance, 162 units | 7 unary legs of 8 units, R-2R of 4 and 8 units |
| R_F | 24.0 kOhm | 1 unit in series with 5 in parallel |
| R_INJ | 9.23 kOhm | 2 units in parallel with a string of 6 |
| C_F | 1.0 pF | cap_cmim across R_F |
| Divider | 39.0 kOhm, ratio 13/44 | 44 rppd units of 886 Ohm, 10 pF cap_cmim on the tap |
| REF node | 0.848 V | 0.9 V through the bench's 1 kOhm, loaded by ladder and divider |
| V_CM | 0.2506 V | |
| Window | 0.191 to 0.904 V | LSB 0.697 mV |

## Results

Figures from the CI run of `signoff run signoff/twigdac.toml` on a clean clone, all on the transistor-level schematic (no layout is drawn yet), with junction areas and estimated wire loads. Corners: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 125 C, passives wcs; fast is ff, 1.32 V, -40 C, passives bcs; slow_cold is ss, 1.08 V, -40 C, passives wcs. Every row with a limit is met at every corner where it applies.

| Row | Limit | typical | slow | fast | slow_cold | Status |
|---|---|---|---|---|---|---|
| Smallest step over the code sequence (dac_function) | at least 0.2 LSB | 0.909 | 0.921 | 0.776 | 0.947 | met |
| Output noise, 100 Hz to 100 kHz, code 512 (dac_noise) | at most 60 uVrms | 38.0 | 45.8 | 31.6 | 35.4 | met |
| DNL at the major carries, 30 mismatch samples (dac_static) | at most 0.8 LSB | 0.368 worst | | | | met |
| Code-512 error, 30 mismatch samples (dac_static) | at most 30 mV | 7.27 worst | | | | met |
| Span at 1.08 V (dac_span) | at least 0.68 V | 0.713 | 0.716 | 0.708 | 0.716 | met |
| Output at code 0, 1.08 V (dac_span) | at least 0.15 V | 0.191 | 0.195 | 0.189 | 0.193 | met |
| Output at code 1023, 1.08 V (dac_span) | at most 0.93 V | 0.904 | 0.911 | 0.897 | 0.909 | met |
| Settling to 0.5 LSB, full-scale step (dac_settling) | at most 1.5 us | 0.60 | 0.76 | 0.72 | 1.02 | met |
| Phase margin of A at code 1023 (main_loop) | at least 55 deg | 72.3 | 79.5 | 63.2 | 72.9 | met |
| Phase margin of B, worse of codes 0 and 1023 (buffer_loop) | at least 55 deg | 86.0 | 89.6 | 81.2 | 88.8 | met |
| Bias start-up, worst of three cases (bias_startup) | at most 5 us | 0.24 | 0.40 | 0.25 | 0.39 | met |
| Supply power at code 512 (dac_power) | at most 600 uW | 326 | | | | met |
| Wake-up to 0.5 LSB (dac_wakeup) | none | 0.96 us | 1.25 us | 0.72 us | 1.16 us | measured |
| Opamp input noise, band average (opamp_noise) | none | 16.9 nV/rtHz | 20.4 | 14.0 | 15.9 | measured |
| Common-mode filter corner (cmdiv_ac) | none | 1.85 MHz | 1.52 MHz | 2.28 MHz | 1.56 MHz | measured |

The stretch goal of 40 uVrms of noise is met at typical, fast and slow_cold and missed at slow (45.8 uVrms). The divider's share of the output noise is 15.6 uVrms at typical and 18.7 at slow, the largest after the two opamps. Settling is slowest at slow_cold, where the rising step takes 1.02 us. The model, the decoder RTL and the drawn core are not built yet, so their rows stand in `signoff/pending`.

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

The tools are those of this machine's chip image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command that runs the benches over corners and mismatch and holds every figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup typical` | installs the Python packages, then simulates the whole DAC at the typical corner with every bench of a specification row and prints the figures (about 7 minutes on 8 cores, set by `dac_function`, which took 6.2 minutes in the last CI run) |
| `make setup test` | installs the Python packages, then runs the tests of the measurement code and of the generated bench files |

`make signoff` runs `signoff run` on every configuration in `signoff/` (all corners, 30 mismatch samples, the planted fault), which is what CI does after `make test`. `signoff sim signoff/twigdac.toml BENCH --corner NAME` runs one bench at one corner while designing.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: `opamp`, `core`, `drivers`, `bias`, `cmdiv`, and the top cell `twigdac`, which only wires them |
| `benches/` | plain ngspice decks, one a bench, with the shared fixture (pin inverters, reference, load) and two generated files with their generators |
| `measure/` | the measurements that ngspice's own `meas` can't make (steps and DNL, settling, loop gain by double injection, noise shares, wake-up), run as the benches' post-processing |
| `signoff/` | the sign-off configuration, the locked copies of the specification's limits (the whole DAC, and the drawn core, whose configuration comes with its layout), and the list of open items |
| `tests/` | pytest tests of `measure/` and of the generated bench files; `tests/faults/` holds the planted circuit fault |
| `doc/` | the design review and a note on each design failure met so far |

## Open items

`signoff/pending` lists every row that is not met yet, with its reason and best figure, and every part that is not built: the Python model of static errors and noise, the decoder RTL with its bench and flow, the drawn and extracted core, and three of the four planted faults.

The last CI run took 30.6 minutes on 8 cores and 202 CPU-minutes, over the aim of 100. Of these, 137 CPU-minutes went to the 30 mismatch samples of `dac_static`, where each of the 16 operating points of a sample starts again with gmin stepping, and 20 to `bias_startup`.
