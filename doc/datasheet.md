# twigdac datasheet

twigdac is a 10-bit voltage-output DAC for the 1.2 V core of IHP SG13G2, made for the thresholds and excitation of an automotive sensor interface. A current-mode R-2R ladder of rppd resistors, fed from a 0.9 V reference, steers its leg currents between the virtual ground of an inverting opamp and a dump node. An injection resistor from the virtual ground lifts the output window to 0.19 to 0.90 V, while the opamps' PMOS input pairs sit at a 0.25 V common mode divided from the reference. The output is monotonic and continuously valid, and every term of the transfer scales with the reference.

| Parameter | Value |
|---|---|
| Resolution | 10 bits, monotonic |
| Output window | 0.19 to 0.90 V, LSB 0.697 mV |
| Update rate | up to 500 kS/s |
| Output noise, 100 Hz to 100 kHz, code 512 | 38.0 uVrms typical, 45.9 uVrms worst corner |
| Settling to 0.5 LSB, full-scale step | 0.59 us typical, 1.01 us worst corner |
| Supply | 1.08 to 1.32 V, 326 uW at typical, 20 nA with EN low at 27 C |
| Temperature | −40 to 125 C |
| Core area | 206.7 um by 398.5 um |

## Operation

```
 REF ─┬──────────── core: 7 unary legs + 7-bit R-2R, 14 NMOS switch pairs ─┬── VG ──┬── R_INJ ── VSS
      │                         ▲ gate pairs                              │        ├── opamp A (−) ── OUT
      │         drivers: decoder routed from RTL, EN gating ◄── D[9:0]    │        └── R_F ∥ C_F ── OUT
      │                         ▲ EN                                      └── VP (dump) ◄──┐
      └── cmdiv: rppd divider, cap_cmim ── VCMF ── opamp B (unity buffer) ── VP ───────────┴── opamp A (+)
                 bias: beta multiplier with start-up and EN ── IBIAS_A, IBIAS_B
```

D[9:7] is decoded into seven thermometer lines for seven unary legs of 128 LSB each, and D[6:0] drives the seven legs of the binary R-2R section. A bit of 1 steers its leg to the dump node, which opamp B holds at the common mode V_CM, and a bit of 0 steers it into the virtual ground VG, which opamp A holds at the same voltage. The ladder's current therefore does not depend on the code. With I_U the LSB current of the ladder,

    V_OUT = V_CM (1 + R_F / R_INJ) − R_F · I_U · (1023 − code)

| Quantity | Value |
|---|---|
| Unit resistor | 20.0 kOhm, rppd, w = 1 um |
| Ladder | 148 units, 20 kOhm input resistance, about 30 uA from REF |
| R_F, R_INJ, C_F | 24.0 kOhm, 9.23 kOhm, 1.0 pF |
| Divider | 39.0 kOhm, ratio 13/44, 10 pF on its tap |
| V_CM | 0.25 V |
| Nominal transfer | 0.19 V + code · 0.71 V / 1023; code 512 at 0.5453 V |

Each switch pair is driven by a cross-coupled gate pair, so a switch turns off only after its partner has turned on and no leg is left open while EN is high. With EN low the bias and both opamps are off, OUT and the dump node are pulled to VSS, and every switch, the termination's included, is open.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| REF | input | 0.9 V through 1 kOhm | reference; loaded by 20 kOhm of ladder to V_CM and 39 kOhm of divider |
| D9 to D0 | input | CMOS levels | code, D9 the MSB; static between updates |
| EN | input | CMOS levels | high enables; low powers the DAC down |
| OUT | output | 0.19 to 0.90 V | drives 20 pF in parallel with 50 kOhm to VSS |

The subcircuit is `.subckt twigdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd vss` in `spice/twigdac.spice`.

## Operating conditions

| Condition | Min | Typical | Max |
|---|---|---|---|
| Supply VDD | 1.08 V | 1.2 V | 1.32 V |
| Temperature | −40 C | 27 C | 125 C |
| Reference source | | 0.9 V through 1 kOhm | |
| Code update rate | | | 500 kS/s |
| Code and EN edges | | 1 ns, from kit inverters | |
| Output load | | 20 pF in parallel with 50 kOhm | |

The reference draws about 22 uA through the divider in power-down too, and about 52 uA with the ladder while the DAC runs.

## Characteristics

Every figure below comes from the last CI run of `signoff run signoff/twigdac.toml` and `signoff run signoff/core.toml` in a clean clone, unless its line names another run. In the whole-DAC runs the core is the netlist that Magic extracts from its layout (capacitance only), and the opamps, decoder, drivers, bias and divider are transistor-level schematics with junction areas and estimated wire loads. Corners:

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 125 C | wcs |
| fast | ff | 1.32 V | −40 C | bcs |
| slow_cold | ss | 1.08 V | −40 C | wcs |

Rows of the specification, every one met where it has a limit:

| Row | Limit | typical | slow | fast | slow_cold | Bench, netlist |
|---|---|---|---|---|---|---|
| Smallest output step over 30 codes at 500 kS/s | ≥ 0.2 LSB | 0.912 | 0.924 | 0.781 | 0.949 | `dac_function`, extracted core |
| Output noise, 100 Hz to 100 kHz, code 512 | ≤ 60 uVrms | 38.0 | 45.9 | 31.6 | 35.4 | `dac_noise`, extracted core |
| Output noise, stretch goal | ≤ 40 uVrms | 38.0 | 45.9, missed | 31.6 | 35.4 | `dac_noise`, extracted core |
| DNL at the seven major carries, worst of 30 mismatch samples | ≤ 0.8 LSB | 0.343 | | | | `dac_static`, extracted core |
| Error of code 512 from 0.5453 V, worst of 30 mismatch samples | ≤ 30 mV | 6.70 | | | | `dac_static`, extracted core |
| Span from code 0 to code 1023 at 1.08 V | ≥ 0.68 V | 0.713 | 0.716 | 0.708 | 0.716 | `dac_span`, extracted core |
| Output at code 0 at 1.08 V | ≥ 0.15 V | 0.191 | 0.195 | 0.189 | 0.194 | `dac_span`, extracted core |
| Output at code 1023 at 1.08 V | ≤ 0.93 V | 0.904 | 0.911 | 0.897 | 0.909 | `dac_span`, extracted core |
| Settling to 0.5 LSB, worse of the full-scale rise and fall | ≤ 1.5 us | 0.59 | 0.74 | 0.74 | 1.01 | `dac_settling`, extracted core |
| Phase margin of opamp A at code 1023 | ≥ 55 deg | 71.6 | 78.9 | 62.6 | 72.3 | `main_loop`, extracted core |
| Phase margin of opamp B, worse of codes 0 and 1023 | ≥ 55 deg | 85.6 | 89.2 | 80.8 | 88.3 | `buffer_loop`, extracted core |
| Bias start-up, worst of a 1 us ramp, a 100 us ramp and EN rising | ≤ 5 us | 0.24 | 0.41 | 0.25 | 0.38 | `bias_startup`, extracted core |
| Supply power at code 512 | ≤ 600 uW | 326 | | | | `dac_power`, extracted core |
| Model against transistors, output noise at code 512 | ≤ 1.5 dB | 0.028 | 0.004 | 0.041 | 0.037 | `model`: model, and transistors with the extracted core |
| Model draws with INL within 1 LSB, 2 mismatch samples | ≥ 95 % (stretch) | 100, 100 | | | | `model`, model |
| Decoder bench failures, RTL and routed netlist | 0 | 0 | | | | `logic_bench`, Icarus |
| Unknown outputs in the reset test, RTL and routed netlist | 0 | 0 | | | | `logic_bench`, Icarus |
| Routing violations | 0 | 0 | | | | `logic_flow`, stock OpenROAD flow |
| Worst setup slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 0.454 | | | | `logic_flow`, routed netlist |
| Worst hold slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 0.047 | | | | `logic_flow`, routed netlist |

The model rows run at the four corners and, for the INL yield, at two mismatch samples of typical, where `noise_error_db` was 0.100 and 0.082 dB. The logic rows run once: the decoder bench has no corner, and the flow script times its own slow and fast corners. The noise stretch goal of 40 uVrms is missed at slow only.

Further figures, with no limit:

| Figure | typical | slow | fast | slow_cold | Bench, netlist |
|---|---|---|---|---|---|
| Output noise at code 0, the noisiest code (uVrms) | 42.8 | 51.3 | 35.6 | 39.9 | `dac_noise`, extracted core |
| Output noise at code 1023 (uVrms) | 32.8 | 39.4 | 27.2 | 30.5 | `dac_noise`, extracted core |
| Wake-up to 0.5 LSB at code 512, worse of a 1 us supply ramp and EN rising (us) | 0.94 | 1.19 | 0.71 | 1.21 | `dac_wakeup`, extracted core |
| Supply current with EN low (nA) | 20 | 394 | 38 | 1.3 | `dac_powerdown`, extracted core |
| Opamp input noise, averaged over 100 Hz to 100 kHz (nV/rtHz) | 16.9 | 20.4 | 14.0 | 15.9 | `opamp_noise`, opamp schematic |
| Corner of the common-mode divider and filter (MHz) | 1.85 | 1.52 | 2.28 | 1.56 | `cmdiv_ac`, divider schematic |
| Rising and falling settling (us) | 0.59, 0.59 | 0.61, 0.74 | 0.74, 0.47 | 1.01, 0.76 | `dac_settling`, extracted core |
| Unity-gain frequency of A's loop at code 1023 (MHz) | 3.12 | 2.56 | 3.73 | 2.24 | `main_loop`, extracted core |
| Thermometer to binary skew from static timing (ns) | | 0.539 | 0.219 | | `logic_flow`, routed netlist |

The drawn core on its own, with VG, DUMP and OUT held at the common mode (`signoff/core.toml`):

| Figure | Limit | Value | Source |
|---|---|---|---|
| DNL at the major carries of the current into VG, worst of 30 mismatch samples | ≤ 0.8 LSB | 0.384 | `core_static`, extracted core |
| DRC errors, kit's KLayout deck | 0 | 0 | layout |
| LVS, Magic and netgen | match | 192 devices and 34 ports | layout |
| Spread of link resistance between the 15 legs | < 60 Ohm (goal) | 10.1 Ohm | `core_wiring`, drawn metal |
| Largest drop a leg sees on the VG or DUMP bus | < 0.2 mV (goal) | 0.014 mV | `core_wiring`, drawn metal |
| Wiring capacitance on VG | | 118 fF | `core_wiring`, extracted core |

## Linearity

![INL and DNL](transfer.png)

The model (`model/`, doc/model.md) solves the ladder, the REF node, R_F, R_INJ and both opamps as one network for all 1024 codes, with each of the 148 ladder units drawn with the sigma that a block simulation of the rppd unit gives at the corner (0.214 % at typical), and with opamp offsets and their dependence on the output from block simulations too. Over 1000 fixed-seed draws:

| Model figure, 1000 draws | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| Draws with INL within 1 LSB | 100 % | 100 % | 100 % | 100 % |
| INL, 95th percentile / worst (LSB) | 0.62 / 0.78 | 0.73 / 0.89 | 0.57 / 0.73 | 0.63 / 0.79 |
| DNL, 95th percentile / worst (LSB) | 0.35 / 0.50 | 0.36 / 0.52 | 0.35 / 0.50 | 0.35 / 0.51 |

The plot shows the model's median and worst draws at typical and the full ramp on transistors without mismatch (`make ramp`, doc/ramp.md). The ramp bows to −0.24 LSB at mid-scale, because opamp A's input error falls by 1.27 mV for every volt at the output. The model puts the bow at −0.32 LSB and lands within 0.07 mV of the transistors at every code. The transistors' DNL lies between −0.089 and +0.056 LSB without mismatch, and the ramp is monotonic.

## Noise

![Output noise density at code 512](noise.png)

The density falls with flicker noise up to a few kHz and is flat above. At code 512 and typical, the two opamps give 32.1 uVrms of the 38.0 uVrms, the divider's source resistance 15.6 uVrms and the resistors of the core (R_F, R_INJ and the ladder) 13.2 uVrms, from the per-device totals of `.noise` in the `model` run. The model's shares are 32.1, 15.4 and 13.0 uVrms. The noise is highest at code 0, where the opamps' noise gain is largest.

## Settling, wake-up and power-down

![Full-scale steps at the four corners](settling.png)

The full-scale steps are the waveforms of `dac_settling`, with a 20 pF and 50 kOhm load. The rising step slews and rings once at slow_cold and settles to 0.5 LSB in 1.01 us there. At the 511 to 512 carry the switch edges spread by up to 0.25 ns at slow (see Decoder). The plan estimates about 0.3 LSB of glitch on OUT for 0.2 ns of skew, decaying within the settling time, and no run measured the glitch itself.

After a 1 us supply ramp, or after EN rises on a powered supply, OUT reaches 0.5 LSB of its final value within 1.21 us at every corner (`dac_wakeup`). The bias start-up inside that is 0.41 us at worst.

With EN low the supply current is leakage only: 20 nA at 27 C and 394 nA at 125 C (`dac_powerdown`, code 512). The divider still draws about 22 uA from REF.

## Decoder

The decoder (`rtl/decoder.sv`) has no clock and no state. It goes through the kit's stock OpenROAD flow with a 2 ns maximum delay from every pin to every select, and its routed netlist, turned into SPICE of kit cells, is what every whole-DAC simulation above contains. Its Icarus bench checks every code with EN high and low against a reference model, on the RTL and on the routed netlist, and its reset test holds the code pins at X and at Z with EN low.

| Figure | Value |
|---|---|
| Cells | 41, on a 150 um by 150 um die (the flow's power grid needs the room) |
| Setup slack at slow, fast | 0.454 ns, 1.380 ns against a 2 ns pin-to-pin bound |
| Hold slack at slow, fast | 0.117 ns, 0.047 ns |
| Skew between thermometer and binary selects, static timing | 0.539 ns at slow, 0.219 ns at fast |
| Spread of the switch-gate edges at the 511 to 512 carry, drivers in SPICE | 179 and 185 ps at typical, 232 and 245 ps at slow (`make skew`) |

The slack and skew come from the routed netlist with its extracted wiring in `logic_flow` of the CI run, and the spread at the carry from `make skew`. The thermometer selects come two cell levels after their pins and the binary selects one, so the skew is about four times that of the hand-written decoder that the first cut used (doc/logic.md).

## Layout

![The drawn core](core_layout.png)

The core (ladder, switches, R_F, R_INJ and C_F) is a common-centroid array of rppd units drawn by `layout/core.py` from the kit's PCells. It measures 206.7 um by 398.5 um (82,368 um2), passes the kit's KLayout DRC deck with no error, and matches its schematic in LVS (192 devices, 34 ports). Its ports are labelled on metal in the top cell with the schematic's names, and VG and DUMP are Metal4 buses tapped at their centres. The spread of link resistance between the 15 legs is 10.1 Ohm and the largest drop a leg sees on the buses is 0.014 mV, both from the drawn metal at the kit's worst-case sheet resistance, because the extraction is capacitance only. The opamps, bias, divider, decoder and drivers are not drawn yet: they are simulated from their schematics with junction areas and estimated wire loads.

## Integration notes

- REF must come through its 1 kOhm source, or a source of known resistance: the window follows the REF node, which sits at 0.848 V. The ladder's input resistance does not depend on the code, so the drop in the source is constant.
- Every figure holds for an output load of 20 pF in parallel with 50 kOhm, the only load simulated. Opamp A's phase margin is 62.6 deg at fast with it.
- A code change should reach D[9:0] within a few hundred picoseconds on all pins, because the decoder's own skew already reaches 0.25 ns at the mid-scale carry.
- Only the core is drawn. The opamps, bias, divider, decoder and drivers are simulated from their schematics, and the wiring between blocks is an estimate (40 fF on VG, 60 fF on VP, 30 fF on OUT, 60 fF on REF, 20 fF on VCMF, 20 fF on each switch-gate line). The extraction of the core is capacitance only, and `core_wiring` computes its wire resistance separately.
- The code-512 error without mismatch is +2.42 mV at typical (doc/ramp.md), above the 2 mV budget of the plan and well inside the 30 mV row.
- The noise stretch goal of 40 uVrms is missed at slow (45.9 uVrms). The divider's source resistance is the largest share after the opamps.
- Each block's shortest benches were run at four crossings of process, supply, temperature and passives (doc/crossings.md) on the schematic, before the core was drawn, and not again since.
- The supply rejection was not simulated as a figure.

## Sources of the figures

| Source | What it gives |
|---|---|
| CI run of `signoff run signoff/twigdac.toml` | every row at every corner, the whole-DAC figures, the model and logic figures |
| CI run of `signoff run signoff/core.toml` | DRC, LVS, `core_static` and `core_wiring` |
| `make ramp` | the full ramp on transistors at typical and its comparison with the model (doc/ramp.md) |
| `make skew` | the spread of the switch-gate edges at the carry (doc/logic.md) |
| `make plots` | the plots of this page, from the run folders of the sign-off run and of `make ramp` |

Every seed is fixed, so every run of the same sources gives the same figures.
