# Glitch at the major carries came from the switch gates

At the 512 to 511 carry OUT jumped 12.9 LSB above its final value and took 0.83 nV s, and 511 to 512 dipped 4.4 LSB (`dac_carry`, typical, extracted core). At 768 to 767 it was 13.9 LSB and 0.88 nV s. Slow gave 11.4 LSB and fast 17.5 LSB, both about 0.9 nV s. No row looked at it, and the datasheet's 0.3 LSB came from the decoder skew alone.

## Cause

We separated the two candidates with copies of the typical run, each with one change.

| Run | Worst peak | Worst impulse |
|---|---|---|
| As built (routed decoder, inv_2 gate drivers) | 13.9 LSB | 0.88 nV s |
| Decoder replaced by an ideal one whose selects all switch at once | 16.3 LSB | 1.02 nV s |
| Routed decoder, every extracted switch finger replaced by an ideal switch of the same on-resistance | 1.47 LSB | 0.10 nV s |

With aligned edges the glitch stays, and with switches that carry no gate charge it falls to the 1 LSB step plus 0.5 LSB of skew. So the cause is the charge of the switch gates. The skew of the routed decoder gives what the datasheet estimated and no more.

The impulse divided by R_F gives the charge that reached VG: +35 fC on the way down and -13 fC on the way up. A leg that changes side moves about 4 fC, and the seven binary legs outweigh u4. The rest, about +11 fC in both directions, comes from the fast gate edges. They put spikes of 20 to 30 mV on VG and DUMP, and during the make-before-break overlap a switching leg joins the two nodes, so charge flows from one to the other. Holding DUMP with an ideal source made that part four times larger.

## Fix

Every leg got two charge dummies in the core, and every switch gate got a series resistor in `drivers`.

- A dummy is a sg13_lv_nmos with drain and source on the same node: one on VG driven by the leg's dump gate and one on DUMP driven by its sum gate. A gate edge at a switch then meets the opposite edge at a dummy on the same node. This also makes the gate leakage into VG independent of the code (design review finding F4).
- Each inv_2 drives its gate through 39 kOhm of rhigh (w 0.5 um, l 12 um), which stretches the gate edge to about 3 ns. The spikes are then gone, the charge of a carry flips sign with the direction, and the dummies can cancel it. The cross-coupled pair still starts the switch that turns on first, but the slow gates cross near mid-supply, where both switches are weak. At slow_cold the leg node of u4 rises by 67 mV and that of b6 by 29 mV for a few nanoseconds while the leg changes over.

Neither measure works alone. These runs are all at typical unless a corner is named.

| Attempt | Worst peak |
|---|---|
| Half-size dummy on VG only, inv_2 edges | 26.2 LSB |
| Half-size dummies on VG and DUMP, inv_2 edges | 14.2 LSB |
| A replica switch pair per leg with its gates swapped, inv_2 edges | 7.5 LSB |
| 10 kOhm series resistors alone | 29.2 LSB (±77 fC, same size both ways) |
| 39 kOhm and half-size dummies as schematic devices | 1.5 LSB, fast 3.0 LSB (slow 1.4, slow_cold 1.5) |
| 39 kOhm and 10 um dummies drawn and extracted | 3.1 LSB, 0.18 nV s |
| 39 kOhm and 11 um dummies drawn and extracted | 1.28 LSB, 0.08 nV s |

The drawn dummies cancel less than schematic devices of the same size. In the same extracted netlist at typical, the 10 um dummies as drawn left +7 fC at a carry, and schematic 10 um devices in their place -3 fC. So they are drawn at 11 um (two 5.5 um fingers). One micrometre of dummy width moves a carry by about 7 fC, which is about 2.5 LSB at fast.

The equal-depth decoder was not built. It would only remove the 0.5 LSB of skew seen with ideal switches.

## Result

`dac_carry` on the extracted core, `signoff sim` at each corner:

| Corner | Worst peak | Worst impulse |
|---|---|---|
| typical | 1.28 LSB | 0.083 nV s |
| slow | 1.33 LSB | 0.086 nV s |
| fast | 1.57 LSB | 0.111 nV s |
| slow_cold | 1.36 LSB | 0.096 nV s |

About 1 LSB of every peak is the step itself. With 1 pF more on VG and on DUMP, standing in for larger input pairs, fast gave 1.60 LSB and 0.097 nV s. With both opamps changed in a copy of the run to 1.5 times the tail current and input pair width and a 5.2 pF Miller capacitor, fast gave 1.67 LSB and 0.106 nV s, and typical 1.37 LSB and 0.080 nV s. `dac_function` at typical gave a smallest step of 0.929 LSB (0.912 LSB in doc/logic.md). The drawn core passes DRC and LVS with 220 devices and 34 ports.

The dummies add capacitance on VG and DUMP. One `signoff sim` run of each bench on the extracted core gave these figures with the fix:

| Bench | Corner | Datasheet | With the fix |
|---|---|---|---|
| `main_loop`, phase margin | fast | 62.6 deg | 60.4 deg |
| `buffer_loop`, phase margin | fast | 80.8 deg | 78.9 deg |
| `dac_settling` | slow_cold | 1.01 us | 1.08 us |
| `dac_noise`, code 512 | slow | 45.9 uVrms | 45.9 uVrms |
| `dac_wakeup` | typical | 0.94 us | 0.93 us |

The deck started at code 767 at first, and at slow_cold the whole DAC found no operating point there. The bench now starts at code 512, as `dac_power` does.
