# Model of static errors and noise

The model in `model/` predicts twigdac's ramp, its INL and DNL over mismatch, and its output noise from a few figures that block simulations give at the corner of each run. It solves one linear network of the ladder, the REF node and both opamps, so all 1024 codes come out of one solve and a thousand mismatch draws take seconds. The command bench `model` (`python3 -m model.bench`) runs the block simulations through signoff's header and netlist, simulates the whole DAC's `.noise` at code 512 on transistors with the extracted core, and compares the two.

## Transfer

The plan's transfer is

    V_OUT = V_CM (1 + R_F / R_INJ) − R_F · I_U · (1023 − code)

The model solves the circuit behind that line rather than the line itself. The ladder is built from its 148 units (seven unary legs of 8 units, the R-2R section's seven 8-unit legs, its 8-unit termination and its seven 4-unit arms), each with its own value, and every leg carries its switch's on-resistance in series. The REF node is fed from the reference through the 1 kOhm source and is loaded by the ladder and by the divider (R_TOP + R_BOT). Opamp B holds DUMP at

    V_CM = V_REF · R_BOT / (R_TOP + R_BOT) + V_OS,B + R_B · I_B

where I_B is the ladder current that B sinks, and opamp A holds VG at

    V_VG = V_CM + V_OS,A + S_A · V_OUT

With I_VG the current of the legs steered into VG,

    V_OUT = V_VG (1 + R_F / R_INJ) − R_F · I_VG

Unary leg u_k goes to DUMP once D[9:7] reaches k, and binary leg b_k goes with its bit, as the decoder does. The ladder, the REF node, R_F, R_INJ and both opamps are one linear network of 13 unknowns, solved for every code. Only the unit values, the switches' on-resistance and the opamps' errors bend the ramp. The on-resistance sits in the legs but not in the R-2R arms, and a leg steered into VG has A's error less across it than one steered into DUMP. Because A's error falls with V_OUT (S_A is negative) and fewer legs sit in VG as the code rises, the ramp bows below its end-point line, by about a third of an LSB at mid-scale at typical (doc/notes/model-missed-bow.md). B's line R_B moves V_CM with the dumped current and adds a smaller bow. V_OS,B, R_F, R_INJ and the divider move the whole window.

INL and DNL are given in LSB against the line through codes 0 and 1023. The model draws every ladder unit, every device of R_F, R_INJ and the divider, and both offsets 1000 times from a fixed seed (`dac.SEED`). S_A and R_B stay at their nominal values. It prints the share of draws with |INL| within 1 LSB (`inl_yield_pct`) and the worst and 95th-percentile |INL| and |DNL| over the draws. `dac.nominal_ramp()` gives the ramp without mismatch (systematic offsets included) from a run's inputs, or from the `inputs` that the run left in `model.json`.

## Noise

At one code, the output noise power over 100 Hz to 100 kHz (B = 99.9 kHz) is

    v_n² = G_A² · e_A² + G_B² · (e_B² + 4kT · R_S · B) + Σ_k 4kT / R_k · Z_k² · B

Here e_A² and e_B² are the opamps' input noise integrated over the band with flicker, R_S = R_TOP ∥ R_BOT is the divider's source resistance, and k runs over R_F, R_INJ and every leg and arm of the ladder. G_A and G_B are the gains from a voltage in series with A's or B's input to OUT, and Z_k is the transfer impedance from a current across resistor k to OUT. All of them come from one transposed solve of the same network at that code. The ladder is therefore seen from VG exactly as the code switches it, with the REF node's loading included. The gains are taken at DC, and the agreement with the transistors' `.noise` below shows that they hold over the band. T is the corner's temperature and every resistor has its corner value.

The three terms are the groups that the bench prints: opamps, divider and resistors. On the transistor side the per-generator totals of the whole DAC's `.noise` are grouped by `measure/noise.py` into opamps (A and B), divider (cmdiv), resistors (the core, switches included) and the rest (bias, drivers and the bench's own parts). The bench prints

    noise_error_db = |20 log10(model / transistors)|

at code 512, which the row `model_noise_agreement` holds to 1.5 dB at every corner.

## Inputs

Every input comes from the run's own corner. The decks are written into the run folder, include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and run one after another on one thread.

| Input | Deck | How |
|---|---|---|
| Ladder unit R_U, divider unit | `nominal.sp` | one unit of each size found in the netlist's `core` and `cmdiv`, with 75 mV and 20 mV across it |
| Unit sigma, divider sigma | `spread.sp` | 200 units of each size, each its own instance and mismatch draw, in one operating point |
| R_F, R_INJ | netlist | the rppd network between `vg` and `out`, and between `vg` and `vss`, of the extracted core, each device at R_U |
| R_TOP, R_BOT | netlist | the rppd networks `ref` to `vcmf` and `vcmf` to `vss` of `cmdiv` |
| Switch on-resistance | `nominal.sp` | the devices between `leg_u1` and `vg`, copied from the extracted core, gate at VDD, 1 mV across |
| Offset sigma of one opamp | `spread.sp` | 16 unity-gain opamps on 8 bias blocks. The even ones source 23 uA as A does at code 512 and the odd ones sink 15 uA as B does. The sigma is pooled about the means of the two halves |
| V_OS,A, S_A | `nominal.sp` | A in its feedback network (R_F and R_INJ at their plan values, the 50 kOhm load), with 29.6 uA and with no current into VG, so that OUT sits near 0.19 V and near 0.90 V. The straight line through the two values of VG − VP |
| V_OS,B, R_B | `nominal.sp` | B as a buffer sinking no current and the ladder's 29.6 uA. The straight line through the two errors |
| e_A², e_B² | `nominal.sp` | A and B as unity-gain buffers on one bias block, loaded as above, `inoise_total` squared over 100 Hz to 100 kHz |
| T, V_REF | environment | `SIGNOFF_TEMP` and `SIGNOFF_VREF`. The 1 kOhm source is the fixture's |

At a corner run without samples the header names the kit's nominal library sections. `spread.sp` takes a copy of it with the same corner's `_mismatch` sections (`res_wcs` becomes `res_wcs_mismatch`, `mos_ss` becomes `mos_ss_mismatch`), so the sigma is simulated at every corner. A mismatch sample's header already names them, and there `nominal.sp` takes a copy switched back to the nominal sections, so that one draw of the opamps does not become the systematic error that all 1000 model draws share. The nominal values come from `nominal.sp` because the mean of the mismatch draws is not the nominal unit: 200 core units average 20014 Ohm against a nominal 20000 Ohm (model run at typical).

Because R_F and R_INJ are read from the extracted core, a slip in the drawn core moves the model. The planted fault below is such a slip.

## Bench output

Every line is `name = number`. A failed ngspice run, an operating point that fell back to a transient, a missing or non-finite figure, or a netlist without the expected cells or nodes ends the bench with a non-zero status.

| Figure | Meaning |
|---|---|
| `noise_error_db` | model against transistors at code 512 |
| `noise_model_uvrms`, `noise_transistors_uvrms` | the two totals at code 512 |
| `noise_model_code0_uvrms` | the model's total at code 0 |
| `model_<group>_uvrms`, `transistors_<group>_uvrms` | each group's share |
| `inl_yield_pct`, `inl_worst_lsb`, `inl_p95_lsb`, `dnl_worst_lsb`, `dnl_p95_lsb` | over the 1000 draws |
| `unit_kohm`, `unit_sigma_pct`, `divider_unit_ohm`, `divider_sigma_pct` | resistor inputs |
| `offset_a_mv`, `offset_b_mv`, `offset_sigma_mv` | A's and B's errors at code 512 (VG − DUMP and DUMP − VCMF), and the sigma of one opamp |
| `slope_a_mv_per_v`, `resistance_b_ohm` | S_A and R_B |
| `opamp_a_noise_nv`, `opamp_b_noise_nv` | input noise averaged over the band, nV/rtHz |
| `switch_ohm`, `r_f_kohm`, `r_inj_kohm`, `divider_kohm`, `divider_source_kohm` | the other resistances |
| `nominal_code0_v`, `nominal_code1023_v` | ends of the nominal ramp |
| `cpu_s` | CPU seconds of the bench and its ngspice runs |

`model.json` in the run folder holds the same figures, the nominal values, the nominal ramp, and the INL and DNL of the median and of the worst draw, for the datasheet's plots.

## Results

One run of bench `model` at each corner and at two mismatch samples of typical, from the CI run of `signoff run signoff/twigdac.toml`. The transistor figures are the whole DAC's `.noise` in the same run, with the core extracted from its layout. All other figures are the model's.

| Figure | typical | slow | fast | slow_cold | sample 1 | sample 2 |
|---|---|---|---|---|---|---|
| Noise, model (uVrms) | 37.90 | 45.87 | 31.42 | 35.25 | 37.90 | 37.90 |
| Noise, transistors (uVrms) | 38.03 | 45.85 | 31.57 | 35.40 | 38.34 | 37.54 |
| noise_error_db (limit 1.5) | 0.028 | 0.004 | 0.041 | 0.037 | 0.100 | 0.082 |
| Opamps, model / transistors | 32.07 / 32.07 | 38.78 / 38.66 | 26.51 / 26.51 | 29.97 / 29.98 | 32.07 / 32.45 | 32.07 / 31.49 |
| Divider, model / transistors | 15.42 / 15.57 | 18.68 / 18.70 | 12.90 / 13.08 | 14.17 / 14.34 | 15.42 / 15.56 | 15.42 / 15.58 |
| Resistors, model / transistors | 13.04 / 13.19 | 15.87 / 16.01 | 10.87 / 11.05 | 11.99 / 12.16 | 13.04 / 13.16 | 13.04 / 13.20 |
| Rest, transistors | 1.06 | 1.52 | 0.86 | 1.13 | 1.09 | 1.02 |
| Noise at code 0, model | 42.77 | 51.77 | 35.45 | 39.80 | 42.77 | 42.77 |
| inl_yield_pct (stretch, at least 95) | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| INL worst / p95 (LSB) | 0.775 / 0.624 | 0.889 / 0.729 | 0.726 / 0.567 | 0.792 / 0.634 | 0.775 / 0.624 | 0.747 / 0.592 |
| DNL worst / p95 (LSB) | 0.503 / 0.353 | 0.523 / 0.361 | 0.497 / 0.348 | 0.507 / 0.353 | 0.503 / 0.353 | 0.462 / 0.312 |
| Unit (kOhm), sigma (%) | 20.00, 0.214 | 22.44, 0.215 | 17.84, 0.214 | 21.79, 0.214 | 20.00, 0.214 | 20.00, 0.188 |
| Divider unit (Ohm), sigma (%) | 886.6, 0.465 | 987.7, 0.469 | 796.3, 0.462 | 965.0, 0.466 | 886.6, 0.465 | 886.6, 0.433 |
| A and B at code 512, offset sigma (mV) | 0.10, 0.66, 0.20 | 0.20, 1.03, 0.19 | 0.05, 0.51, 0.20 | 0.21, 0.77, 0.21 | 0.10, 0.66, 0.20 | 0.10, 0.66, 0.23 |
| S_A (mV/V), R_B (Ohm) | -1.27, 8.9 | -1.87, 17.1 | -1.05, 7.1 | -1.30, 8.2 | -1.27, 8.9 | -1.27, 8.9 |
| Opamp input noise A, B (nV/rtHz) | 16.89, 16.90 | 20.45, 20.53 | 13.94, 13.94 | 15.79, 15.80 | 16.89, 16.90 | 16.89, 16.90 |
| Switch (Ohm) | 50.3 | 88.8 | 34.9 | 87.6 | 50.3 | 50.3 |
| R_F, R_INJ (kOhm) | 24.00, 9.231 | 26.92, 10.355 | 21.41, 8.234 | 26.14, 10.056 | 24.00, 9.231 | 24.00, 9.231 |
| Nominal code 0, code 1023 (V) | 0.1913, 0.9040 | 0.1954, 0.9108 | 0.1886, 0.8974 | 0.1935, 0.9089 | 0.1913, 0.9040 | 0.1913, 0.9040 |
| CPU seconds | 42 | 35 | 37 | 48 | 40 | 41 |

The corner runs and sample 1 share seed 1, so their unit and offset spreads are the same draws. In the samples the whole DAC is one mismatch draw, while `nominal.sp` runs on the nominal sections, so the nominal inputs equal those of typical.

The model lands within 0.1 dB of the transistors at every corner and sample, and each group within 2 % at the corners. Over the 1000 draws the worst INL stays under 0.9 LSB at every corner, so every draw meets 1 LSB. The full ramp on transistors and its comparison with the model's nominal ramp are in doc/ramp.md.

## Planted fault

`tests/faults/rf_unit_left_out.patch` leaves one of the five parallel units of R_F out of the drawn core (`layout/core.py`), so the fault needs `build = "make layout"`. R_F rises from 1.2 to 1.25 units and the window widens by 4 %. In a copy of the tree with the patch applied and the core redrawn, `dac_span` (transistors, extracted faulty core, 1.08 V) gave:

| Corner | Output at code 1023 (row `output_high`, at most 0.93 V) |
|---|---|
| typical | 0.931 V, missed |
| slow | 0.938 V, missed |
| fast | 0.924 V, met |
| slow_cold | 0.936 V, missed |

The model on the same copy at typical read R_F as 25.00 kOhm (24.00 on the clean core) and put its nominal code 1023 27 mV higher, while R_INJ stayed at 9.231 kOhm. These runs were made before the model took the opamps' errors as lines, which moves code 1023 by about 1 mV and leaves R_F as it is.

## Run time

A run of the bench took 35 to 48 CPU-seconds on one thread in the CI run. At typical the whole DAC's `.noise` takes about 10 s, `spread.sp` 6 s and `nominal.sp`, with its five opamps in feedback and buffer, about 15 s, and the model with its readings about 5 s. Grouping the per-generator noise totals took 74 s on its own until `measure/noise.py` searched them by sorting (doc/notes/model-noise-share-time.md).
