# twigdac datasheet

twigdac is a 10-bit voltage-output DAC for the 1.2 V core of IHP SG13G2, made for the thresholds and excitation of an automotive sensor interface. A current-mode R-2R ladder of rppd resistors, fed from a 0.9 V reference, steers its leg currents between the virtual ground of an inverting opamp and a dump node. An injection resistor from the virtual ground lifts the output window to 0.19 to 0.90 V, while the opamps' PMOS input pairs sit at a 0.25 V common mode divided from the reference. The output is monotonic and continuously valid, and every term of the transfer scales with the reference.

| Parameter | Value |
|---|---|
| Resolution | 10 bits, monotonic |
| Output window | 0.18 to 0.91 V, LSB 0.710 mV |
| Update rate | up to 500 kS/s |
| Output noise, 100 Hz to 100 kHz, code 512 | 31.2 uVrms typical, 37.7 uVrms worst corner |
| Settling to 0.5 LSB, full-scale step | 0.71 us typical, 1.23 us worst corner |
| Glitch at the major carries | 1.2 LSB peak and 0.08 nV s typical, 1.44 LSB and 0.10 nV s worst corner |
| Supply | 1.08 to 1.32 V, 375 uW at typical, 20 nA with EN low at 27 C |
| Temperature | −40 to 125 C |
| Core area | 215.4 um by 412.5 um |
| Two-channel version | `twigdac_dual`, 750 uW with both on, 578 uW with one in standby |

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
| R_F, R_INJ, C_F | 24.4 kOhm, 9.33 kOhm, 1.0 pF |
| Opamps A and B | two-stage Miller, 40 uA PMOS input pair of 1200 um by 2 um a side, 7.8 pF Miller capacitor |
| Divider | 39.0 kOhm, ratio 13/44, 10 pF on its tap |
| V_CM | 0.25 V |
| Nominal transfer | 0.19 V + code · 0.71 V / 1023; code 512 at 0.5453 V |

Each switch pair is driven by a cross-coupled gate pair, so the switch that turns on starts first, and each switch gate is driven through 39 kOhm of rhigh, which stretches its edge to about 3 ns. Beside every pair the core holds two charge dummies, NMOS devices with drain and source on one node: one on VG driven by the leg's dump gate and one on the dump node driven by its sum gate. Every gate edge at a switch then meets the opposite edge at a dummy on the same node, so the gate charge of the legs that change sides stays off OUT, and the gate leakage into VG does not depend on the code. With EN low the bias and both opamps are off, OUT and the dump node are pulled to VSS, and every switch, the termination's included, is open.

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

Every figure below comes from the clean-clone CI run of 18225fa, `signoff run` of `signoff/twigdac.toml`, `signoff/core.toml` and `signoff/dual.toml`, unless its line names another run. In the whole-DAC runs the core is the netlist that Magic extracts from its layout (capacitance only), and the opamps, decoder, drivers, bias and divider are transistor-level schematics with junction areas and estimated wire loads. Corners:

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 125 C | wcs |
| fast | ff | 1.32 V | −40 C | bcs |
| slow_cold | ss | 1.08 V | −40 C | wcs |

Rows of the specification, every one met where it has a limit:

| Row | Limit | typical | slow | fast | slow_cold | Bench, netlist |
|---|---|---|---|---|---|---|
| Smallest output step over 30 codes at 500 kS/s | ≥ 0.2 LSB | 0.916 | 0.908 | 0.861 | 0.937 | `dac_function`, extracted core |
| Output noise, 100 Hz to 100 kHz, code 512 | ≤ 60 uVrms | 31.2 | 37.7 | 26.0 | 29.0 | `dac_noise`, extracted core |
| Output noise, stretch goal | ≤ 40 uVrms | 31.2 | 37.7 | 26.0 | 29.0 | `dac_noise`, extracted core |
| DNL at the seven major carries, worst of 30 mismatch samples | ≤ 0.8 LSB | 0.400 | | | | `dac_static`, extracted core |
| Error of code 512 from 0.5453 V, worst of 30 mismatch samples | ≤ 30 mV | 3.94 | | | | `dac_static`, extracted core |
| Span from code 0 to code 1023 at 1.08 V | ≥ 0.68 V | 0.726 | 0.729 | 0.721 | 0.729 | `dac_span`, extracted core |
| Output at code 0 at 1.08 V | ≥ 0.15 V | 0.182 | 0.186 | 0.180 | 0.184 | `dac_span`, extracted core |
| Output at code 1023 at 1.08 V | ≤ 0.93 V | 0.908 | 0.915 | 0.901 | 0.913 | `dac_span`, extracted core |
| Settling to 0.5 LSB, worse of the full-scale rise and fall | ≤ 1.5 us | 0.71 | 0.88 | 0.87 | 1.23 | `dac_settling`, extracted core |
| Phase margin of opamp A at code 1023 | ≥ 55 deg | 70.9 | 78.6 | 61.5 | 71.1 | `main_loop`, extracted core |
| Phase margin of opamp B, worse of codes 0 and 1023 | ≥ 55 deg | 71.2 | 74.8 | 67.9 | 70.7 | `buffer_loop`, extracted core |
| Bias start-up, worst of a 1 us ramp, a 100 us ramp and EN rising | ≤ 5 us | 0.23 | 0.40 | 0.25 | 0.38 | `bias_startup`, extracted core |
| Supply power at code 512 | ≤ 600 uW | 375 | | | | `dac_power`, extracted core |
| Model against transistors, output noise at code 512 | ≤ 1.5 dB | 0.050 | 0.018 | 0.069 | 0.059 | `model`: model, and transistors with the extracted core |
| Model draws with INL within 1 LSB, 2 mismatch samples | ≥ 95 % (stretch) | no value, 100 | | | | `model`, model |
| Decoder bench failures, RTL and routed netlist | 0 | 0 | | | | `logic_bench`, Icarus |
| Unknown outputs in the reset test, RTL and routed netlist | 0 | 0 | | | | `logic_bench`, Icarus |
| Routing violations | 0 | 0 | | | | `logic_flow`, stock OpenROAD flow |
| Worst setup slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 0.454 | | | | `logic_flow`, routed netlist |
| Worst hold slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 0.047 | | | | `logic_flow`, routed netlist |

The model rows run at the four corners and, for the INL yield, at two mismatch samples of typical. At sample 2 `noise_error_db` was 0.036 dB; at sample 1 the model's offset-spread deck found no operating point without the transient fallback, so that sample gave no figure (an open item of the README). The logic rows run once: the decoder bench has no corner, and the flow script times its own slow and fast corners.

Rows of the project, which fail CI like the specification's:

| Row | Limit | typical | slow | fast | slow_cold | Bench, netlist |
|---|---|---|---|---|---|---|
| Output noise at code 0, the noisiest code (uVrms) | ≤ 45 | 35.1 | 41.9 | 29.2 | 32.7 | `dac_noise`, extracted core |
| Glitch peak at the 511/512 and 767/768 carries, both directions (LSB) | ≤ 2 | 1.19 | 1.24 | 1.44 | 1.44 | `dac_carry`, extracted core |
| Glitch impulse at the same carries (nV s) | ≤ 0.3 | 0.082 | 0.090 | 0.104 | 0.092 | `dac_carry`, extracted core |
| Model against transistors, opamp A's noise (dB) | ≤ 0.5 | 0.000 | 0.005 | 0.002 | 0.006 | `model` |
| Model against transistors, opamp B's noise (dB) | ≤ 0.5 | 0.005 | 0.036 | 0.010 | 0.007 | `model` |
| Model against transistors, the divider's noise (dB) | ≤ 0.5 | 0.084 | 0.007 | 0.124 | 0.103 | `model` |
| Model against transistors, the core resistors' noise (dB) | ≤ 0.5 | 0.098 | 0.073 | 0.140 | 0.116 | `model` |

Further figures, with no limit:

| Figure | typical | slow | fast | slow_cold | Bench, netlist |
|---|---|---|---|---|---|
| Output noise at code 1023 (uVrms) | 27.1 | 32.5 | 22.6 | 25.2 | `dac_noise`, extracted core |
| Supply rejection at code 512, 1 kHz (dB) | 64.4 | 64.5 | 56.8 | 60.3 | `dac_psrr`, extracted core |
| Supply rejection at code 512, 100 kHz (dB) | 46.2 | 46.6 | 46.1 | 45.9 | `dac_psrr`, extracted core |
| Wake-up to 0.5 LSB at code 512, worse of a 1 us supply ramp and EN rising (us) | 1.09 | 1.27 | 0.83 | 1.35 | `dac_wakeup`, extracted core |
| Supply current with EN low (nA) | 20 | 446 | 35 | 1.3 | `dac_powerdown`, extracted core |
| Opamp input noise, averaged over 100 Hz to 100 kHz (nV/rtHz) | 12.3 | 14.8 | 10.2 | 11.6 | `opamp_noise`, opamp schematic |
| Corner of the common-mode divider and filter (MHz) | 1.85 | 1.52 | 2.28 | 1.56 | `cmdiv_ac`, divider schematic |
| Rising and falling settling (us) | 0.71, 0.69 | 0.72, 0.87 | 0.87, 0.54 | 1.22, 0.89 | `dac_settling`, extracted core |
| Unity-gain frequency of A's loop at code 1023 (MHz) | 2.74 | 2.27 | 3.24 | 1.99 | `main_loop`, extracted core |
| Glitch peak, 512 to 511 and 511 to 512 (LSB) | 1.19, 1.19 | 1.24, 1.18 | 1.44, 1.15 | 1.18, 1.44 | `dac_carry`, extracted core |
| Glitch impulse, 512 to 511 and 511 to 512 (nV s) | 0.069, 0.035 | 0.076, 0.070 | 0.079, 0.057 | 0.082, 0.087 | `dac_carry`, extracted core |
| Thermometer to binary skew from static timing (ns) | | 0.539 | 0.219 | | `logic_flow`, routed netlist |
| Carry skew from static timing, u4 late and binary late (ns) | | 0.441, −0.056 | 0.177, −0.027 | | `logic_flow`, routed netlist |

The drawn core on its own, with VG, DUMP and OUT held at the common mode (`signoff/core.toml`):

| Figure | Limit | Value | Source |
|---|---|---|---|
| DNL at the major carries of the current into VG, worst of 30 mismatch samples | ≤ 0.8 LSB | 0.318 | `core_static`, extracted core |
| DRC errors, kit's KLayout deck | 0 | 0 | layout |
| LVS, Magic and netgen | match | 222 devices and 34 ports | layout |
| Spread of link resistance between the 15 legs | ≤ 60 Ohm (goal) | 9.49 Ohm | `core_wiring`, drawn metal |
| Largest drop a leg sees on the VG or DUMP bus | ≤ 0.2 mV (goal) | 0.015 mV | `core_wiring`, drawn metal |
| R_INJ's return to the VSS pin | ≤ 7 Ohm (goal) | 5.51 Ohm | `core_wiring`, drawn metal |
| R_F's series metal | ≤ 12 Ohm (goal) | 9.93 Ohm | `core_wiring`, drawn metal |
| R_INJ's own metal, the OUT wire | | 11.65 Ohm, 3.48 Ohm | `core_wiring`, drawn metal |
| Largest metal resistance of an R-2R arm, spread between arms | | 25.4 Ohm, 7.2 Ohm | `core_wiring`, drawn metal |
| Wiring capacitance on VG | | 213 fF | `core_wiring`, extracted core |

## Linearity

![INL and DNL](transfer.png)

The model (`model/`, doc/model.md) solves the ladder, the REF node, R_F, R_INJ and both opamps as one network for all 1024 codes, with each of the 148 ladder units drawn with the sigma that a block simulation of the rppd unit gives at the corner (0.214 % at typical), and with opamp offsets and their dependence on the output from block simulations too. Over 1000 fixed-seed draws:

| Model figure, 1000 draws | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| Draws with INL within 1 LSB | 100 % | 100 % | 100 % | 100 % |
| INL, 95th percentile / worst (LSB) | 0.64 / 0.80 | 0.73 / 0.90 | 0.61 / 0.77 | 0.63 / 0.79 |
| DNL, 95th percentile / worst (LSB) | 0.35 / 0.51 | 0.36 / 0.53 | 0.35 / 0.50 | 0.35 / 0.50 |

The plot shows the model's median and worst draws at typical. The full ramp on transistors without mismatch (`make ramp`, doc/ramp.md) was last run before the opamps were resized for noise: it bowed to −0.24 LSB at mid-scale, because opamp A's input error falls with the output (now −1.32 mV for every volt at typical), the model put the bow at −0.32 LSB and landed within 0.07 mV of the transistors at every code, and the DNL lay between −0.089 and +0.056 LSB with a monotonic ramp. Without mismatch, `dac_static` gives a DNL of 0.082 LSB at the major carries and a code-512 error of 0.025 mV at typical on the redrawn core (`signoff sim`, one run).

## Noise

![Output noise density at code 512](noise.png)

The density falls with flicker noise up to a few kHz and is flat above. At code 512 and typical, opamp A gives 16.7 uVrms of the 31.2 uVrms, opamp B 16.4, the divider's source resistance 15.7 and the resistors of the core (R_F, R_INJ and the ladder, switches included) 13.4, from the per-device totals of `.noise` in a `model` run at typical (`signoff sim`). The model's shares are 16.7, 16.4, 15.5 and 13.2 uVrms. Each opamp's input pair runs at 40 uA with 1200 um by 2 um a side, which halved its thermal and its flicker noise against the first design (doc/notes/opamp-noise-sizing.md). The noise is highest at code 0, where the opamps' noise gain is largest, and stays within 41.9 uVrms there at every corner.

## Settling, glitch, wake-up and power-down

![Full-scale steps at the four corners](settling.png)

The full-scale steps are the waveforms of `dac_settling`, with a 20 pF and 50 kOhm load. The rising step slews and rings once at slow_cold and settles to 0.5 LSB in 1.23 us there.

![The 511/512 carry at the four corners](carry.png)

At the 512 to 511 carry all seven binary legs move to the dump node while u4 moves to VG. The plot shows OUT above the level of code 511, in LSB, from `dac_carry`. The largest deviation from the final value is 1.44 LSB at slow_cold, of which about 1 LSB is the step itself, and the largest impulse is 0.10 nV s. Before the charge dummies and the gate resistors, the same carry jumped 12.9 LSB at typical, and the charge of the switch gates was the cause, not the decoder's skew (doc/notes/carry-glitch.md).

After a 1 us supply ramp, or after EN rises on a powered supply, OUT reaches 0.5 LSB of its final value within 1.35 us at every corner (`dac_wakeup`). The bias start-up inside that is 0.40 us at worst.

With EN low the supply current is leakage only: 20 nA at typical (27 C) and 446 nA at slow (ss, 1.08 V, 125 C) (`dac_powerdown`, code 512). Fast transistors at 125 C, which the specified ranges allow but no locked corner holds, leak several times more. OUT falls to VSS in about 1 us after EN falls. The divider still draws about 22 uA from REF.

Supply ripple reaches OUT 57 dB down at 1 kHz and 46 dB down at 100 kHz at worst over the corners (`dac_psrr`, code 512). The code and EN pins' drivers were kept on a quiet supply of their own there.

## Decoder

The decoder (`rtl/decoder.sv`) has no clock and no state. It goes through the kit's stock OpenROAD flow with a 2 ns maximum delay from every pin to every select, and its routed netlist, turned into SPICE of kit cells, is what every whole-DAC simulation above contains. Its Icarus bench checks every code with EN high and low against a reference model, on the RTL and on the routed netlist, and its reset test holds the code pins at X and at Z with EN low.

| Figure | Value |
|---|---|
| Cells | 41, on a 150 um by 150 um die (the flow's power grid needs the room) |
| Setup slack at slow, fast | 0.454 ns, 1.380 ns against a 2 ns pin-to-pin bound |
| Hold slack at slow, fast | 0.117 ns, 0.047 ns |
| Skew between thermometer and binary selects, static timing | 0.539 ns at slow, 0.219 ns at fast |
| Carry skew at 511 to 512, u4's selects late against the binary selects, static timing | 0.441 ns at slow, 0.177 ns at fast |
| Spread of the switch-gate edges at the 511 to 512 carry, drivers in SPICE | 183 and 188 ps at typical with the gate resistors (`make skew`) |

The slack and skew come from the routed netlist with its extracted wiring in `logic_flow` of the CI run, and the spread at the carry from one run of `logic_skew`. The thermometer selects come two cell levels after their pins and the binary selects one. With ideal switches the skew is worth about 0.5 LSB of glitch, which the carry rows above include (doc/logic.md).

## Two channels

`twigdac_dual` holds two channels on one REF pin, each with its own core (the same drawn cell), drivers and decoder, opamp A and opamp B. One bias block gives the four opamp currents from a core for each channel, and one divider feeds V_CM to both opamps B through a 135 pF filter, each B behind 8 kOhm and 10 pF of its own. Each channel has the single channel's transfer, scaled by the dual's lower REF node: two ladders and the divider load the 1 kOhm source, so REFN sits at 0.821 V instead of 0.848 V.

    V_OUT,dual = 0.96786 · (0.19 V + code · 0.71 V / 1023),  code 512 at 0.52778 V, LSB 0.67175 mV

The factor is 0.82109 / 0.84836, the ratio of the two REF nodes with ideal resistors (a ladder loads REF like 20 kOhm to V_CM = 0.2955 REFN, the divider is 38.98 kOhm). The code-512 rows of each product are taken from its own line.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| REF | input | 0.9 V through 1 kOhm | reference of both ladders and the divider |
| DA9 to DA0, DB9 to DB0 | input | CMOS levels | codes of channels a and b, DA9 and DB9 the MSBs; each channel updated at up to 500 kS/s on its own |
| EN_A, EN_B | input | CMOS levels | each enables its channel; both low power the dual down |
| OUT_A, OUT_B | output | 0.18 to 0.88 V | each drives 20 pF in parallel with 50 kOhm to VSS |

The subcircuit is `.subckt twigdac_dual da9 … da0 db9 … db0 en_a en_b ref out_a out_b vdd vss` in `spice/twigdac_dual.spice`.

### Enable states

While either EN is high, a channel whose own EN is low is in standby: its opamp A is off with OUT pulled to VSS, its opamp B runs, and its code is forced to 1023, so every leg sits in DUMP and its ladder draws the same current from REF as when it runs. The other channel's REF node and V_CM therefore do not move when a channel enters or leaves standby. After EN rises, a wake timer keeps the legs in DUMP until opamp A holds VG: about 1.4 us at typical and 2.2 us at slow_cold (the `wake_timer` cell alone, doc/notes/dual-gmin-wake-timer.md). After EN falls the legs go to DUMP at once, and opamp A and its bias stay on for about as long as the wake delay at the same corner, so no leg is on VG while A lets go of it. Both delays are those after a long time in the other state: each ramp recharges through its resistor while EN sits there, so after a short standby the legs leave DUMP sooner. With both EN low everything is off, as in the single channel.

| State | EN_A | EN_B | Supply power at typical, code 512 (`dual_power`) |
|---|---|---|---|
| both running | high | high | 750 uW (at most 1200 uW) |
| one running, one in standby | high, low or low, high | | 578 uW, the larger of the two |
| powered down | low | low | 48 nA at typical, 938 nA at slow (ss, 1.08 V, 125 C); several times more with fast transistors at 125 C |

With both EN low the ladders draw nothing, so REF rises to 0.877 V and V_CM with it, and on a wake from there V_CM follows REF back only through its filter's 1.1 us time constant. While the wake timer still holds the code at 1023, OUT rises above the output window before it comes down to its code. The time of this wake to 0.5 LSB was not measured on the present circuit, and no row covers it. Waking one channel while the other runs is not slowed.

### Characteristics of the dual

Every figure is the worse channel over the three enable states wherever the state can change it, from the CI run of 18225fa (`signoff run signoff/dual.toml`), core extracted and the other blocks schematic.

| Row | Limit | typical | slow | fast | slow_cold | Bench |
|---|---|---|---|---|---|---|
| Smallest step, both stepping, then each alone (LSB) | ≥ 0.2 | 0.988 | 1.001 | 0.912 | 1.018 | `dual_function` |
| Output noise at code 512, 100 Hz to 100 kHz (uVrms) | ≤ 60, stretch 40 | 34.3 | 41.0 | 28.7 | 31.6 | `dual_noise` |
| Code-512 error from 0.5278 V, worst of 30 mismatch samples (mV) | ≤ 30 | 4.42 | | | | `dual_static` |
| Span at 1.08 V (V) | ≥ 0.68 | 0.702 | 0.708 | 0.696 | 0.707 | `dual_span` |
| Code 0 and code 1023 at 1.08 V (V) | ≥ 0.15, ≤ 0.93 | 0.177, 0.879 | 0.181, 0.889 | 0.174, 0.869 | 0.179, 0.886 | `dual_span` |
| Settling to 0.5 LSB, full-scale step of each channel (us) | ≤ 1.5 | 0.70 | 0.87 | 0.86 | 1.15 | `dual_settling` |
| Phase margin of opamp B, worse buffer, codes 0 and 1023 (deg) | ≥ 55 | 71.2 | 75.1 | 67.8 | 70.7 | `dual_buffer_loop` |
| Start-up of all four bias currents (us) | ≤ 5 | 0.29 | 0.47 | 0.30 | 0.43 | `dual_startup`, bias and opamps |
| DC crosstalk (LSB) | ≤ 0.25, target 0.1 | 0.0097 | 0.0130 | 0.0060 | 0.0156 | `dual_static` |
| DC crosstalk, worst of 30 mismatch samples (LSB) | ≤ 0.25 | 0.026 | | | | `dual_static` |
| DAC-to-DAC crosstalk peak (LSB) | ≤ 1, target 0.5; pending | 2.08 | 1.78 | 2.42 | 2.09 | `dual_settling` |
| DAC-to-DAC crosstalk impulse (nV s) | ≤ 0.5 | 0.359 | 0.358 | 0.350 | 0.446 | `dual_settling` |
| Enable crosstalk peak (LSB) | ≤ 1, target 1 | 0.543 | 0.473 | 0.625 | 0.515 | `dual_function` |
| Enable crosstalk impulse (nV s) | | 0.123 | 0.161 | 0.121 | 0.121 | `dual_function` |

Crosstalk is in the dual's nominal LSB of 0.6718 mV, with the victim at code 512. The noise stretch goal is missed at slow, because each opamp B sees the divider's 8 kOhm and its own 8 kOhm in series within the band. The DAC-to-DAC peak comes from the falling full-scale step, through REF: the stepping channel's VG rises while its opamp A slews, its ladder draws about 3 uA less, REF rises by about 3 mV, and the other channel's ladder follows at once while its V_CM sits behind the filter (doc/notes/dual-crosstalk-ref-path.md). It is the one row of `signoff/pending`.

## Layout

![The drawn core](core_layout.png)

The core (ladder, switches with their charge dummies, R_F, R_INJ and C_F) is a common-centroid array of rppd units drawn by `layout/core.py` from the kit's PCells. It measures 215.4 um by 412.5 um (88,842 um2), passes the kit's KLayout DRC deck with no error, and matches its schematic in LVS (222 devices, 34 ports). Its ports are labelled on metal in the top cell with the schematic's names, and VG and DUMP are Metal4 buses tapped at their centres. VG, OUT and R_INJ's return cross the active rows over a dummy centre column, and R_F and R_INJ are split between both active rows about the centre. The wire-resistance figures above come from the drawn metal at the kit's worst-case sheet resistance, because the extraction is capacitance only. The opamps, bias, divider, decoder and drivers are not drawn yet: they are simulated from their schematics with junction areas and estimated wire loads.

## Integration notes

- REF must come through its 1 kOhm source, or a source of known resistance: the window follows the REF node, which sits at 0.848 V (0.821 V in the dual). The ladder's input resistance does not depend on the code, so the drop in the source is constant.
- Every figure holds for an output load of 20 pF in parallel with 50 kOhm, the only load simulated. Opamp A's phase margin is 61.5 deg at fast with it.
- A code change should reach D[9:0] within a few hundred picoseconds on all pins. The carry rows were simulated with all pins driven by kit inverters from one edge.
- Only the core is drawn. The opamps, bias, divider, decoder and drivers are simulated from their schematics, and the wiring between blocks is an estimate (40 fF on VG, 60 fF on VP, 30 fF on OUT, 60 fF on REF, 20 fF on VCMF, 20 fF on each switch-gate line). The extraction of the core is capacitance only, and `core_wiring` computes its wire resistance separately.
- The core carries no fill exclusion yet, so chip finishing must keep fill off it.
- Before the core was redrawn for the two-channel DAC, each block's shortest benches and the carry bench were run at four crossings of process, supply, temperature and passives (doc/crossings.md), on the extracted core with the routed decoder. At the two crossings with 1.32 V and −40 C the glitch peak reaches 2.06 and 2.15 LSB, over the 2 LSB that the locked corners meet, with an impulse of at most 0.13 nV s.

## Sources of the figures

| Source | What it gives |
|---|---|
| CI run of `signoff run signoff/twigdac.toml` | every row at every corner, the whole-DAC figures, the model and logic figures |
| CI run of `signoff run signoff/core.toml` | DRC, LVS, `core_static` and `core_wiring` |
| CI run of `signoff run signoff/dual.toml` | every row of the two-channel DAC at every corner, crosstalk and the power of each enable state |
| `make ramp` | the full ramp on transistors at typical and its comparison with the model (doc/ramp.md), from before the opamps were resized |
| `make skew` | the spread of the switch-gate edges at the carry (doc/logic.md) |
| `make crossings` | the block benches and the carry bench at the four crossings (doc/crossings.md) |
| `make plots` | the plots of this page, from the run folders of the sign-off run |

Every seed is fixed, so every run of the same sources gives the same figures.
