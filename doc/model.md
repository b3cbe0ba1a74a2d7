# Model of static errors and noise

The model in `model/` predicts twigdac's ramp, its INL and DNL over mismatch, and its output noise from a few figures that block simulations give at the corner of each run. It solves one linear network of the ladder, the REF node and both opamps, so all 1024 codes come out of one solve and a thousand mismatch draws take seconds. The command bench `model` (`python3 -m model.bench`) simulates the whole DAC at code 512 on transistors with the extracted core, runs the block simulations at that operating point through signoff's header and netlist, and compares the model's output noise with the transistors', group by group.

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

    v_n² = G_A² · e_A² + G_B² · e_B² + G_B² · 4kT · R_S · B + Σ_k 4kT / R_k · Z_k² · B

Here e_A² and e_B² are the opamps' input noise integrated over the band with flicker, R_S = R_TOP ∥ R_BOT is the divider's source resistance, and k runs over R_F, R_INJ and every leg and arm of the ladder. G_A and G_B are the gains from a voltage in series with A's or B's input to OUT, and Z_k is the transfer impedance from a current across resistor k to OUT. All of them come from one transposed solve of the same network at that code. The ladder is therefore seen from VG exactly as the code switches it, with the REF node's loading included. The gains are taken at DC, and the agreement with the transistors' `.noise` below shows that they hold over the band. T is the corner's temperature and every resistor has its corner value.

### Groups

The four terms are the four groups that the bench compares: opamp A, opamp B, the divider and the core's resistors (R_F, R_INJ and the ladder, each leg with its switch). On the transistor side `measure/noise.py` (`group_shares`) adds up the per-generator totals of the whole DAC's `.noise` by instance of the top cell. The bench assigns those instances from the wiring of the top cell and the port names of the cells in the run's netlist, not from the instance names:

| Group | Instance of the top cell |
|---|---|
| `opamp_a` | the `opamp` whose output is on the core's `out` port |
| `opamp_b` | the `opamp` whose output is on the core's `dump` port |
| `divider` | the `cmdiv` |
| `resistors` | the `core`, switches included |
| `rest` | every other instance (bias, drivers, wire loads) and the bench's own parts |

Only the first four are compared. The rest is about 1 uVrms at every corner, mostly the bias block and the bench's 1 kOhm reference resistor, and the model leaves it out.

The bench stops with a non-zero status and prints no figure when a group can't be compared:

- an instance of the top cell makes noise but belongs to no group (for example a block renamed or added in `spice/twigdac.spice` while the netlist's cells stay the same)
- the top cell holds no core, no divider, or not exactly one opamp on each of the core's `out` and `dump` ports
- a group is missing, zero or not finite on either side

For each group and for the total, the bench prints the magnitude of the difference in dB at code 512,

    group_opamp_a_error_db = |20 log10(model / transistors)|

and likewise `group_opamp_b_error_db`, `group_divider_error_db`, `group_resistors_error_db` and `noise_error_db` for the total. The locked row `model_noise_agreement` holds the total to 1.5 dB, and the project rows `model_noise_opamp_a`, `model_noise_opamp_b`, `model_noise_divider` and `model_noise_resistors` hold each group to 0.5 dB at every corner. The total alone is a weak check. At typical, a model that dropped the divider entirely would give 34.6 uVrms against 38.0, only 0.8 dB low, while its divider group would read zero and stop the bench.

## Inputs

Every input comes from the run's own corner. The decks are written into the run folder, include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and run one after another on one thread. The whole DAC runs first, because its currents set the operating points of the other two decks.

| Input | Deck | How |
|---|---|---|
| Ladder current I_L, A's and B's output currents, VP | `dac_noise.sp` | the whole DAC at code 512 with ammeters on the core's `ref` and `dump` ports and on A's output, in the deck's own copy of the top cell. VP is the voltage on the core's `dump` port |
| Ladder unit R_U, divider unit | `nominal.sp` | one unit of each size found in the netlist's `core` and `cmdiv`, with 75 mV and 20 mV across it |
| Unit sigma, divider sigma | `spread.sp` | 200 units of each size, each its own instance and mismatch draw, in one operating point |
| R_F, R_INJ | netlist | the rppd network between `vg` and `out`, and between `vg` and `vss`, of the extracted core, each device at R_U |
| R_TOP, R_BOT | netlist | the rppd networks `ref` to `vcmf` and `vcmf` to `vss` of `cmdiv` |
| Switch on-resistance | `nominal.sp` | the devices between `leg_u1` and `vg`, copied from the extracted core, gate at VDD, source at VP, 1 mV across |
| Offset sigma of one opamp | `spread.sp` | 16 unity-gain opamps on 8 bias blocks with their inputs at VP. The even ones source A's current and the odd ones sink B's. The sigma is pooled about the means of the two halves |
| V_OS,A, S_A | `nominal.sp` | A in its feedback network with VP on its input, made of the core's own R_F and R_INJ devices copied from the extracted netlist, with the fixture's 50 kOhm load. VG takes 1023/1024 of I_L (code 0, every leg but the termination) and then none (code 1023), so that OUT sits at both ends of the window. The straight line through the two values of VG − VP |
| V_OS,B, R_B | `nominal.sp` | B as a buffer at VP sinking no current and I_L. The straight line through the two errors |
| e_A², e_B² | `nominal.sp` | A and B as unity-gain buffers at VP on one bias block, loaded with A's and B's currents, `inoise_total` squared over 100 Hz to 100 kHz |
| T, V_REF | environment | `SIGNOFF_TEMP` and `SIGNOFF_VREF`. The 1 kOhm source is the fixture's |

No deck holds an opamp size, a bias current, a resistor value or a common-mode level of its own. At typical the whole DAC gives I_L = 29.84 uA, A sources 23.30 uA, B sinks 14.95 uA and VP sits at 0.2513 V, and at slow 26.74, 22.19 and 13.40 uA and 0.2532 V. A resized opamp or a redrawn core therefore moves the block decks with it in the next run. The planted fault below shows this for R_F.

The netlist reading takes only what it looks for. The switch copy takes the devices with one end on `leg_u1` and the other on `vg`, and the R_F and R_INJ copy takes only rppd devices, so extra devices on `vg`, such as a dummy NMOS with its drain and source both on `vg`, are left out of both.

At a corner run without samples the header names the kit's nominal library sections. `spread.sp` takes a copy of it with the same corner's `_mismatch` sections (`res_wcs` becomes `res_wcs_mismatch`, `mos_ss` becomes `mos_ss_mismatch`), so the sigma is simulated at every corner. A mismatch sample's header already names them, and there `nominal.sp` takes a copy switched back to the nominal sections, so that one draw of the opamps does not become the systematic error that all 1000 model draws share. The currents and VP of a sample come from its own whole DAC, which moves them by under 0.8 % (A's current 23.48 against 23.30 uA, VP 0.2520 against 0.2513 V at typical). The nominal values come from `nominal.sp` because the mean of the mismatch draws is not the nominal unit: 200 core units average 20014 Ohm against a nominal 20000 Ohm (model run at typical).

`spread.sp` starts every buffer output at its input level with `.nodeset`, because at fast every stepping method missed that deck's operating point with some loads (doc/notes/model-spread-operating-point.md). A buffer that does not follow its input still fails the bench.

## Bench output

Every line is `name = number`. A failed ngspice run, an operating point that fell back to a transient, a missing or non-finite figure, a current out of range, a noise group that can't be compared, or a netlist without the expected cells, ports or nodes ends the bench with a non-zero status.

| Figure | Meaning |
|---|---|
| `noise_error_db` | model against transistors at code 512, total |
| `group_opamp_a_error_db`, `group_opamp_b_error_db`, `group_divider_error_db`, `group_resistors_error_db` | model against transistors at code 512, each group |
| `noise_model_uvrms`, `noise_transistors_uvrms` | the two totals at code 512 |
| `noise_model_code0_uvrms` | the model's total at code 0 |
| `model_<group>_uvrms`, `transistors_<group>_uvrms` | each group's share, and the transistors' rest |
| `inl_yield_pct`, `inl_worst_lsb`, `inl_p95_lsb`, `dnl_worst_lsb`, `dnl_p95_lsb` | over the 1000 draws |
| `unit_kohm`, `unit_sigma_pct`, `divider_unit_ohm`, `divider_sigma_pct` | resistor inputs |
| `offset_a_mv`, `offset_b_mv`, `offset_sigma_mv` | A's and B's errors at code 512 (VG − DUMP and DUMP − VCMF), and the sigma of one opamp |
| `slope_a_mv_per_v`, `resistance_b_ohm` | S_A and R_B |
| `opamp_a_noise_nv`, `opamp_b_noise_nv` | input noise averaged over the band, nV/rtHz |
| `switch_ohm`, `r_f_kohm`, `r_inj_kohm`, `divider_kohm`, `divider_source_kohm` | the other resistances |
| `ladder_current_ua`, `opamp_a_current_ua`, `opamp_b_current_ua`, `vp_v` | I_L, the currents of A and B, and VP in the whole DAC at code 512 |
| `nominal_code0_v`, `nominal_code1023_v` | ends of the nominal ramp |
| `cpu_s` | CPU seconds of the bench and its ngspice runs |

`model.json` in the run folder holds the same figures, the nominal values, the nominal ramp, and the INL and DNL of the median and of the worst draw, for the datasheet's plots.

## Results

One run of bench `model` at each corner and at two mismatch samples of typical, from the clean-clone CI run of `signoff run signoff/twigdac.toml` (55dfcc3). The transistor figures are the whole DAC's `.noise` in the same run, with the core extracted from its layout and the opamps, bias, divider, drivers and decoder as schematics. All other figures are the model's.

| Figure | typical | slow | fast | slow_cold | sample 1 | sample 2 |
|---|---|---|---|---|---|---|
| Noise, model (uVrms) | 30.81 | 37.28 | 25.59 | 28.60 | 30.81 | 30.81 |
| Noise, transistors (uVrms) | 30.99 | 37.35 | 25.79 | 28.80 | 31.24 | 30.89 |
| noise_error_db (limit 1.5) | 0.050 | 0.018 | 0.069 | 0.059 | 0.122 | 0.022 |
| Opamp A, model / transistors | 16.61 / 16.61 | 20.03 / 20.02 | 13.74 / 13.74 | 15.54 / 15.53 | 16.61 / 16.83 | 16.61 / 16.50 |
| Opamp B, model / transistors | 16.29 / 16.30 | 19.68 / 19.60 | 13.47 / 13.49 | 15.23 / 15.24 | 16.29 / 16.46 | 16.29 / 16.25 |
| Divider, model / transistors | 15.42 / 15.57 | 18.68 / 18.70 | 12.90 / 13.08 | 14.17 / 14.34 | 15.42 / 15.63 | 15.42 / 15.56 |
| Resistors, model / transistors | 13.04 / 13.19 | 15.87 / 16.00 | 10.87 / 11.05 | 12.00 / 12.16 | 13.04 / 13.23 | 13.04 / 13.17 |
| Rest, transistors | 1.47 | 2.15 | 1.13 | 1.56 | 1.52 | 1.48 |
| group_opamp_a_error_db (limit 0.5) | 0.000 | 0.006 | 0.002 | 0.007 | 0.115 | 0.059 |
| group_opamp_b_error_db (limit 0.5) | 0.005 | 0.036 | 0.010 | 0.007 | 0.089 | 0.024 |
| group_divider_error_db (limit 0.5) | 0.084 | 0.007 | 0.124 | 0.103 | 0.121 | 0.083 |
| group_resistors_error_db (limit 0.5) | 0.098 | 0.073 | 0.141 | 0.117 | 0.126 | 0.084 |
| Noise at code 0, model | 34.63 | 41.90 | 28.75 | 32.17 | 34.63 | 34.63 |
| inl_yield_pct (stretch, at least 95) | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| INL worst / p95 (LSB) | 0.804 / 0.641 | 0.897 / 0.728 | 0.767 / 0.605 | 0.792 / 0.628 | 0.803 / 0.641 | 0.759 / 0.609 |
| DNL worst / p95 (LSB) | 0.506 / 0.352 | 0.527 / 0.363 | 0.503 / 0.351 | 0.504 / 0.350 | 0.506 / 0.352 | 0.466 / 0.314 |
| Unit (kOhm), sigma (%) | 20.00, 0.214 | 22.44, 0.215 | 17.84, 0.214 | 21.79, 0.214 | 20.00, 0.214 | 20.00, 0.188 |
| Divider unit (Ohm), sigma (%) | 886.6, 0.465 | 987.7, 0.469 | 796.3, 0.462 | 965.0, 0.466 | 886.6, 0.465 | 886.6, 0.433 |
| A and B at code 512, offset sigma (mV) | 0.02, 0.59, 0.16 | 0.10, 0.91, 0.15 | -0.04, 0.46, 0.16 | 0.15, 0.71, 0.17 | 0.02, 0.59, 0.16 | 0.02, 0.59, 0.19 |
| S_A (mV/V), R_B (Ohm) | -1.32, 9.2 | -1.83, 16.7 | -1.15, 7.3 | -1.28, 8.6 | -1.32, 9.2 | -1.32, 9.2 |
| Opamp input noise A, B (nV/rtHz) | 12.26, 12.26 | 14.81, 14.86 | 10.12, 10.12 | 11.47, 11.46 | 12.26, 12.26 | 12.26, 12.26 |
| I_L, A's and B's currents (uA) | 29.85, 23.27, 14.95 | 26.75, 22.15, 13.40 | 33.25, 24.54, 16.66 | 27.51, 22.43, 13.79 | 29.83, 23.31, 14.94 | 29.82, 23.22, 14.94 |
| VP (V) | 0.2513 | 0.2531 | 0.2494 | 0.2526 | 0.2516 | 0.2517 |
| Switch (Ohm) | 50.4 | 89.9 | 34.9 | 88.8 | 50.5 | 50.5 |
| R_F, R_INJ (kOhm) | 24.00, 9.231 | 26.92, 10.355 | 21.41, 8.234 | 26.14, 10.056 | 24.00, 9.231 | 24.00, 9.231 |
| Nominal code 0, code 1023 (V) | 0.1906, 0.9034 | 0.1943, 0.9100 | 0.1881, 0.8968 | 0.1928, 0.9085 | 0.1906, 0.9034 | 0.1906, 0.9034 |
| CPU seconds | 48 | 44 | 38 | 53 | 45 | 53 |

The corner runs and sample 1 share seed 1, so their unit and offset spreads are the same draws. In the samples the whole DAC is one mismatch draw, while `nominal.sp` runs on the nominal sections. The nominal inputs therefore stay those of typical, apart from the small moves of the sample's own currents and VP.

The model lands within 0.13 dB of the transistors in total at every corner and sample (0.122 dB at worst, in sample 1), and every group within 0.15 dB. Opamps A and B agree within 0.04 dB at the corners. The divider and the resistors read 0.1 to 1.6 % below the transistors at every corner. In the samples the opamps move by up to 0.12 dB, because the whole DAC then carries one mismatch draw of each opamp and the model the nominal one. Over the 1000 draws the worst INL stays under 0.9 LSB at every corner, so every draw meets 1 LSB. The full ramp on transistors and its comparison with the model's nominal ramp are in doc/ramp.md, from a run made before the opamps were resized for noise.

Against the runs made while the block decks still used the plan's R_F, R_INJ, a fixed 29.6 uA, 23 uA and 15 uA and a 0.25 V common mode (with the earlier opamp), S_A moved from -1.87 to -1.77 mV/V at slow and from -1.30 to -1.23 mV/V at slow_cold, R_B from 17.1 to 16.2 Ohm at slow, and the switch from 88.8 to 89.9 Ohm at slow. Code 1023 of the nominal ramp moved by at most about 0.2 mV.

## Planted fault

`tests/faults/rf_unit_left_out.patch` leaves one of the five parallel units of R_F out of the drawn core (`layout/core.py`), so the fault needs `build = "make layout"`. R_F rises from 1.2 to 1.25 units and the window widens by 4 %. The patch was applied with `patch -p1` to a copy of the tree, the core redrawn with `make layout` there, and `dac_span` and `model` run at each corner with `signoff sim` (extracted faulty core). These runs were made on the present model, with the earlier opamp and before R_F and R_INJ were split between the array's two rows. After the split the patch drops the same unit, and `dac_span` gave 0.931 V at typical (one run, with the earlier opamp). `dac_span` runs at 1.08 V and the model at the corner's own supply.

| Corner | `dac_span` code 1023 (row `output_high`, at most 0.93 V) | Model R_F, clean / faulty (kOhm) | Model nominal code 1023, clean / faulty (V) |
|---|---|---|---|
| typical | 0.931 V, missed | 24.00 / 25.00 | 0.9040 / 0.9311 |
| slow | 0.938 V, missed | 26.92 / 28.05 | 0.9109 / 0.9381 |
| fast | 0.924 V, met | 21.41 / 22.30 | 0.8973 / 0.9242 |
| slow_cold | 0.936 V, missed | 26.14 / 27.23 | 0.9091 / 0.9363 |

The model reads R_F 4.2 % high at every corner and puts code 1023 27 mV higher, while R_INJ stays at its clean value (9.231 kOhm at typical). At slow and slow_cold, where the model runs at the same 1.08 V as `dac_span`, its faulty code 1023 lies within 0.1 mV of the transistors'. Because A's feedback deck is built from the drawn R_F, the fault also reaches A's error line, whose upper point moved from 0.904 V to 0.931 V at typical. Every group still agreed within 0.14 dB on the faulty core (0.098 dB for the resistors at typical), since the model reads the same netlist as the transistors.

## Run time

A run of the bench took 38 to 53 CPU-seconds on one thread in the CI run, four runs at a time, and 26 to 43 CPU-seconds in `signoff sim` runs two at a time on a shared machine. Rerun one at a time, the decks of the typical run took 13.7 s for the whole DAC's operating point and `.noise`, 5.2 s for `spread.sp` and 2.7 s for `nominal.sp`, and the model with its readings takes about 6 s. The explicit operating point of the whole DAC, which the block decks need first, costs about 5 s of that, because `.noise` solves its own operating point again (8.4 s for `.noise` alone on the same netlist). Grouping the per-generator noise totals took 74 s on its own until `measure/noise.py` searched them by sorting (doc/notes/model-noise-share-time.md).
