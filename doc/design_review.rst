Design review
=============

The plan of twigdac was reviewed twice before design work, by reviewers who had only the specification and the plan. The first review hunted faults in ordinary operation, limits and mode changes, and the budgets. The second read the corrected plan again. Each case below was worked through by hand in the review, then covered by a bench or a run on the transistor-level schematic. Figures name the bench, and "typical" is tt, 1.2 V, 27 C. In the first two tables they come from ``signoff run signoff/twigdac.toml`` on the whole schematic, before the core was drawn, unless a line says otherwise. The first cut and the plan of the layout, logic and model were reviewed later, and the next two tables give figures from the same run with the core extracted from its layout. The review of the built specification follows, with figures from the clean-clone CI run of the design that answers it, and last the review of the second-channel plan.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R1
     - The divider's 207 kOhm source resistance with 10 pF puts the filter corner at 77 kHz, so the divider's noise alone breaks the 60 uVrms row.
     - high
     - Superseded by case S1 of the second review: the series filter resistor that R1 added made an 8 kHz corner, not 8 Hz. The divider is now 39 kOhm with no series resistor.
     - ``dac_noise`` prints the divider's share at OUT (15.6 uVrms of 38.0 at typical). ``cmdiv_ac`` prints the corner (1.85 MHz at typical).
   * - R2
     - REFN was solved with the ladder returned to ground, which put code 512 9.8 mV high.
     - high
     - REFN is solved from the whole REF load, now ladder and the lower-resistance divider: 0.848 V. R_F is 24.0 kOhm and R_INJ 9.23 kOhm, both built from the ladder's unit, and the divider ratio is 13/44.
     - ``dac_function`` at typical without mismatch: code 512 at 0.5478 V, 2.5 mV above 0.5453 V, so the systematic part is 0.5 mV over the 2 mV budget. ``dac_span`` at 1.08 V: 0.191 and 0.904 V. Over 30 mismatch samples the worst code-512 error is 7.3 mV against the 30 mV row.
   * - R3
     - Settling was budgeted as one pole with no slewing, and misses 1.5 us at slow.
     - medium
     - Opamp GBW 6.4 MHz at slow (11 MHz typical), C_F sized by ``main_loop``.
     - ``dac_settling``, both edges: 0.60 us at typical, 0.76 us at slow, 0.72 us at fast and 1.02 us at slow_cold.
   * - R4
     - The opamp noise allocation ignored the rise of thermal noise with a constant-gm bias at 125 C.
     - medium
     - Opamp input noise at most 30 nV/rtHz at slow, 20 at typical. The input pair is 600 um by 2 um.
     - ``opamp_noise``: 16.9 nV/rtHz at typical, 20.4 at slow. ``dac_noise``: 38.0 uVrms at typical.
   * - R5
     - Cutting B's whole bias to save power raises its noise past the row.
     - medium
     - B is the same cell as A at the same bias.
     - ``dac_power`` 326 uW at typical against 600. ``buffer_loop`` and ``opamp_noise`` run B's cell at its own bias.
   * - R6
     - In power-down REF unloads and VCMF charges; DUMP and VP drift towards REF through the termination switch.
     - medium
     - The termination switch opens with EN low, the opamps pull OUT and VP to VSS. With the 39 kOhm divider VCMF settles in well under 1 us, so the wake-up is set by the bias and the opamps.
     - ``dac_wakeup``: OUT within 0.5 LSB 0.96 us after EN rises at typical and 1.19 us at slow; after a 1 us supply ramp 0.81 us at typical and 1.25 us at slow.
   * - R7
     - Start-up timed from the end of a slow ramp comes out negative; a start-up that needs a fast ramp passes a 1 us ramp.
     - medium
     - Timed from VDD at 95 %, zero if already settled, worst of a 1 us ramp, a 100 us ramp and EN rising.
     - ``bias_startup``: 0.24 us at typical, 0.40 us at slow, 0.25 us at fast and 0.39 us at slow_cold.
   * - R8
     - A matching rule of 0.15 % per leg fails the DNL row in 42 % of seed sets.
     - low
     - Rule of 0.08 % per 128-LSB leg; the 8-unit leg of 1 um rppd gives about 0.055 %.
     - ``dac_static`` over 30 samples at typical: worst DNL at a major carry 0.37 LSB against 0.8.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - S1
     - 2 MOhm with 10 pF is a 20 us time constant, an 8 kHz corner. The filter's kT/C noise, 20 uVrms, lies mostly in the band and reaches OUT with a gain of about 4.25: 84 uVrms against the 60 uVrms row.
     - high
     - Low-resistance divider, 39 kOhm in all (8.1 kOhm source resistance), no series resistor, 10 pF kept on the tap. REFN, R_F and R_INJ solved again. Its thermal noise is 12 nV/rtHz at VCMF, flat over the band.
     - ``dac_noise``: 38.0 uVrms at typical, 45.8 at slow and 35.4 at slow_cold, divider share 15.6 uVrms at typical and 18.7 at slow. ``cmdiv_ac``: corner 1.85 MHz, 11.8 nV/rtHz at 10 kHz.
   * - S2
     - No bench checked the order or weights of the binary bits, so swapped bits D6 and D5 (code 63 giving 95 LSB and code 64 giving 32) would pass every row.
     - medium
     - ``dac_function`` steps through both sides of every binary carry (0 to 1, 1 to 2, 3 to 4, up to 63 to 64) as well as the major carries, and ``min_step_lsb`` takes the signed step.
     - ``tests/test_transfer.py`` swaps bits 5 and 6 and bits 2 and 3 in a model transfer and finds steps of -63 and -7 LSB. ``dac_function``: smallest step 0.91 LSB at typical, 0.92 at slow, 0.78 at fast and 0.95 at slow_cold.
   * - S3
     - B's output NMOS carries the least current at code 0, so its second pole is lowest there; a buffer bench at code 1023 alone would miss it.
     - medium
     - ``buffer_loop`` runs codes 0 and 1023 and reports the lower margin.
     - ``buffer_loop`` at typical: 86 degrees at code 0 and 87 at code 1023; the lowest of the four corners is 81 degrees at fast, code 0, and slow_cold gives 89 degrees.

Review of the first cut
-----------------------

The first cut of every block was read as netlists and run at the four corners, with a few extra runs outside sign-off (noise at codes 0 and 1023, supply rejection, a 1 ms supply ramp). The figures below come from ``signoff run signoff/twigdac.toml`` with the core extracted from its layout, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - F1
     - The series filter resistor of the first review's fix made an 8 kHz corner, not 8 Hz, and its kT/C noise reached OUT at 84 uVrms.
     - high
     - The same as case S1 above: a 39 kOhm divider with no series resistor and 10 pF on the tap.
     - ``dac_noise`` prints the divider's share: 15.6 uVrms of 38.0 at typical and 18.7 of 45.9 at slow. ``cmdiv_ac``: corner 1.85 MHz at typical and 1.52 MHz at slow.
   * - F2
     - At slow_cold ngspice found no operating point for the whole DAC, because gmin stepping followed a false state of the bias whose cascode-gate branch ran at half the unit current.
     - high
     - The branch runs at the full unit current (doc/notes/dc-convergence-slow-cold.md). No nodeset or initial condition is used.
     - Every row has a figure at slow_cold and is met there. ``bias_startup`` still starts from the dead state: 0.38 us at slow_cold, worst of a 1 us ramp, a 100 us ramp and EN rising.
   * - F3
     - Code 0 is the noisiest code, and a datasheet that gives only code 512 understates it.
     - low
     - No change to the circuit. ``dac_noise`` also integrates the noise at code 0.
     - ``dac_noise``: 42.8 uVrms at code 0 at typical, 51.3 at slow, 35.6 at fast and 39.9 at slow_cold, against 38.0, 45.9, 31.6 and 35.4 at code 512.
   * - F4
     - Gate leakage of the on switches into VG gives a systematic step error of about -0.22 LSB at fast, and the drawn core's wiring could add to it.
     - low
     - Kept as is while the smallest step stays above 0.6 LSB at every corner. A dummy gate per leg on VG is the fix if it does not.
     - ``dac_function`` on the extracted core: smallest step 0.78 LSB at fast (0.776 on the schematic), 0.91 at typical, 0.92 at slow and 0.95 at slow_cold. ``dac_static``: worst DNL at a major carry 0.31 LSB over 30 samples. ``core_static``: 0.18 LSB at fast on the schematic core without mismatch, most of it this leakage.

Review of the layout, logic and model plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - L1
     - The extraction is capacitance only, so no simulation sees wire resistance in the ladder. 100 Ohm more in one 160 kOhm leg moves its major carry by 0.08 LSB, and a narrow VG bus could drop 0.9 mV.
     - high
     - Legs of equal link length in wide metal, VG and DUMP as wide Metal4 buses tapped at the centre. ``layout/core.py`` computes each leg's link resistance and each leg's bus drop from its own shapes and the kit's worst-case sheet and via resistance.
     - ``core_wiring`` in ``signoff/core.toml``: link resistance 65.0 to 75.1 Ohm, a spread of 10.1 Ohm against the 60 Ohm goal, and a bus drop of 0.014 mV against 0.2 mV. ``core_static`` on the extracted core: worst DNL at a major carry 0.38 LSB over 30 samples.
   * - L2
     - A model that holds only the opamps' noise still lands within 1.5 dB of the total (32.3 against 38.0 uVrms at typical), although it misses 28 % of the noise power.
     - medium
     - The model adds the thermal noise of R_F, R_INJ, the ladder and the divider's source resistance at each corner's temperature and resistor values, takes the opamps' band-integrated noise with flicker from a block simulation, and prints each group's share beside the transistors' shares from the same run.
     - ``model`` at code 512: 37.9 against 38.0 uVrms at typical (0.028 dB), 0.041 dB at worst over the corners. Shares at typical, model against transistors: opamps 32.1 and 32.1, divider 15.4 and 15.6, resistors 13.0 and 13.2 uVrms.
   * - L3
     - The stock flow times one corner, and a min/max delay window wide enough for both corners passes an unmatched decoder as well as a matched one.
     - medium
     - One flow run with CORNERS = slow fast. The routed netlist is timed at both corners in one session with a 5 % derate, only a maximum delay of 2 ns is constrained, and the skew is measured.
     - ``logic_flow``: no routing violation, setup slack 0.454 ns and hold slack 0.047 ns over both corners, skew 0.539 ns at slow. ``make skew`` on the drivers in SPICE: 232 and 245 ps at the 511 to 512 carry at slow, four times the hand-written decoder's (doc/logic.md).
   * - L4
     - The plan scaled switch size with leg current, while the first cut uses one size for all 29 switches. Drawing either against the other fails LVS.
     - low
     - The plan follows the first cut: one switch size, about −0.05 LSB at a carry.
     - LVS of the core in ``signoff/core.toml``: 192 devices and 34 ports match.
   * - L5
     - The decoder has no state, so a reset test with EN low and a driven code cannot fail, and a thermometer line left ungated gives a wrong level, not an unknown.
     - low
     - The reset test holds D[9:0] at X, at Z and at a mix of both while EN is low, requires every output known and every switch open, then raises EN with a known code, on the RTL and on the routed netlist.
     - ``logic_bench``: 0 failures and 0 unknown outputs. A test case with one ungated line (``tests/cases/logic_decoder_ungated.sv``) gives unknown outputs, and the planted fault ``tests/faults/logic_thermometer_late.patch`` is caught by ``logic_bench``.

Review of the built specification
---------------------------------

With every row met, the drawn core, its extraction, the model and the decoder were read as a designer would, and a few cases were run outside sign-off on the extracted core. Figures in the last column come from the clean-clone CI run of ``signoff run signoff/twigdac.toml`` and ``signoff run signoff/core.toml`` (core extracted, other blocks schematic), unless a line says otherwise. The findings D1 and D2 concern the second channel and are taken with it in the last table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - G1
     - At the 512 to 511 carry OUT jumped 12.9 LSB above its final value (0.83 nV s) at typical, and 511 to 512 dipped 4.4 LSB. No row or CI bench measured the glitch, and the timing rows could not fail for a late thermometer path.
     - high
     - The cause was the charge of the switch gates, not the decoder's skew: with an ideal decoder whose selects all move at once the glitch stayed at 16.3 LSB, and with ideal switches it fell to 1.5 LSB (doc/notes/carry-glitch.md). Each leg got a charge dummy on VG, driven by its dump gate, and one on DUMP, driven by its sum gate (11 um, two fingers), and each switch gate is driven through 39 kOhm of rhigh, which stretches its edge to about 3 ns. The 29 switches keep one size. The dummies also make the gate leakage into VG independent of the code (F4). The decoder is unchanged, and its timing now prints the carry skew from late and early arrivals.
     - ``dac_carry`` on the whole DAC, both directions of 511/512 and 767/768, rows ``carry_glitch_peak`` (at most 2 LSB) and ``carry_glitch_impulse`` (at most 0.3 nV s): 1.20, 1.24, 1.45 and 1.46 LSB and 0.076, 0.083, 0.101 and 0.088 nV s at typical, slow, fast and slow_cold, of which about 1 LSB is the code step itself. ``logic_flow``: carry skew 0.441 ns with u4 late at slow. ``dac_function``: smallest step 0.861 LSB at fast (0.781 in the CI run before the dummies).
   * - G2
     - The model's noise agreed only in total, with opamps A and B in one group, and a group whose instance was renamed read as zero. Dropping the divider or the core resistors from the model still passed the 1.5 dB row.
     - medium
     - Four groups on both sides (opamp A, opamp B, divider, core resistors with the switches). The transistors' groups are found by wiring, not by name, and noise from an instance of no group, or a compared group with no noise, fails the bench. The block decks run at the whole DAC's own ladder current, opamp currents and VP, with R_F and R_INJ copied from the extracted core.
     - ``model`` rows ``model_noise_opamp_a``, ``model_noise_opamp_b``, ``model_noise_divider`` and ``model_noise_resistors``, each at most 0.5 dB: worst 0.007, 0.036, 0.124 and 0.141 dB over the four corners. ``tests/test_noise_groups.py`` and ``tests/test_model_noise.py`` cover a missing, renamed or dead group.
   * - C1
     - The core draws no fill exclusion, so chip finishing would fill it over some resistor bodies and not others.
     - high
     - Not done yet. It waits for the layout work that follows the second channel.
     - None yet.
   * - C2
     - The Metal3 VG spine ran over an active unit of R_F, and R_F and R_INJ sat in one row each, 32 to 43 um from the ladder's centroid.
     - medium
     - The array has 85 columns with a dummy centre column, over which VG, OUT and R_INJ's return cross the active rows. R_F and R_INJ are split between both active rows in pairs mirrored through the centre. R_F's series unit, 83 % of its value, still sits in one row, so R_F's centroid weighted by resistance is 35.7 um off centre.
     - ``tests/test_core_placement.py`` on the drawn GDS: no metal over an active body, and every group's unit centroid at the array centre. It failed three of its 25 checks on the earlier drawing. LVS in ``signoff/core.toml``: 220 devices and 34 ports match.
   * - C3
     - The wiring report left out R_INJ's return through narrow dummy-ring metal (about 36 to 54 Ohm, about -1.6 mV at OUT), R_F's series metal and the R-2R arms.
     - medium
     - R_INJ returns to the VSS pin in its own wide metal. ``layout/core.py --report`` adds R_F's metal, R_INJ's metal and return, the OUT wire and the arms, with goals on R_INJ's return (7 Ohm, 0.5 mV at OUT) and R_F's metal (12 Ohm, 0.05 % of gain).
     - ``core_wiring``: R_INJ's return 5.95 Ohm, R_F's metal 10.33 Ohm, arms up to 26.0 Ohm with a spread of 7.2 Ohm, link spread 9.5 Ohm.
   * - C4
     - The full-length dummy rows take about a third of the core's area and shape no active edge.
     - low
     - Not done yet. It waits for the layout work that follows the second channel.
     - Core area 215.4 um by 414.1 um (89,187 um2).

Review of the second-channel plan
---------------------------------

The plan's second channel and the draft rows of the dual were reviewed before it was built. Figures in the last column come from the clean-clone CI runs of 18225fa and fbaae20 (``signoff run`` of ``signoff/dual.toml`` and ``signoff/twigdac.toml``, core extracted, other blocks schematic), unless a line says otherwise. The two runs had the same circuits; the later one changed the dual's function sequence and the carry bench's tolerance.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - D1
     - Two ladders on one REF pin lower REFN to about 0.821 V, so the span at fast falls to about 0.683 V with the single channel's core.
     - medium
     - R_F and R_INJ were solved again on the schematic with a second ladder on REF: R_F is one unit in series with four parallel units and a two-unit string (1 + 2/9 units, 24.4 kOhm, +1.85 %), and R_INJ is two parallel units beside a string of seven (7/15 unit, 9.33 kOhm, +1.1 %). The core was redrawn once with them and serves both products.
     - ``dual_span`` at 1.08 V: span 0.702, 0.708, 0.696 and 0.707 V at typical, slow, fast and slow_cold, code 0 at least 0.174 V and code 1023 at most 0.889 V. The single channel's ``dac_span`` on the redrawn core: span at least 0.721 V, code 0 at least 0.180 V, code 1023 at most 0.915 V at slow.
   * - D2
     - A common-mode buffer shared by both channels would carry one channel's 31 uA dump-current step onto the other's VP.
     - medium
     - One opamp B a channel. Only the divider and its filter are shared, and each B takes V_CM through 8 kOhm and 10 pF of its own.
     - ``dual_settling``: the other channel at code 512 moves by at most 0.39 LSB on the rising full-scale step at typical (schematic, ``signoff sim``). ``dual_buffer_loop``: B's phase margin 71.2, 75.1, 67.8 and 70.7 degrees at the four corners.
   * - D3
     - A disabled channel that opens every switch moves REFN between 0.821 and 0.848 V, and the running channel's OUT by 3.3 % each time the other EN toggles.
     - high
     - While either EN is high, a disabled channel is in standby: A off and OUT at VSS, B on, its code forced to 1023 so every leg is in DUMP. A wake timer keeps the legs in DUMP after EN rises until A holds VG, about 1.4 us at typical after a long standby, and keeps A and its bias on for about as long after EN falls. The A outputs of the bias steer their current to VDD while off, and the opamps' OUT pull-down takes about 1 us, because the first cut's switched outputs and 20 ns pull-down kicked the other channel by up to 4.2 LSB (doc/notes/dual-enable-crosstalk.md).
     - ``dual_static`` without mismatch: code 512 moves by 0.0097 LSB at typical between the other channel at code 0 and 1023. Enable crosstalk, row ``enable_crosstalk_peak`` (at most 1 LSB): 0.543, 0.473, 0.625 and 0.515 LSB at typical, slow, fast and slow_cold. Every locked row of ``signoff/dual.toml`` takes the worse channel over both on, a alone and b alone.
   * - D4
     - Rows with both channels enabled and one stepping would pass a shared B, a channel whose bias is gated by the other's EN, or a starved channel.
     - high
     - Every locked figure of the dual is the worse channel over both on, a alone and b alone. ``dual_startup`` reads all four bias currents after a supply ramp and after each EN rises, in each state, on the bias block with its four opamps. A planted fault gates channel b's bias outputs by channel a's enable. The bias block holds a core for each channel, both running while either channel is on, because one core with four outputs starved under gmin stepping and no operating point was found (doc/notes/dual-gmin-wake-timer.md).
     - ``dual_startup``: 0.29, 0.47, 0.30 and 0.43 us at the four corners, the worst of six cases. The planted fault ``tests/faults/bias_b_gated_by_en_a.patch`` leaves ``dual_bias_startup`` without a figure and is caught by the ``faults`` check. ``dual_function`` smallest step 0.988, 1.001, 0.912 and 1.018 LSB.
   * - D5
     - B's input pair couples its VP onto VCMF, so a 31 uA dump step of one channel reaches the other at several LSB with 10 pF on VCMF.
     - medium
     - B stays on while either EN is high. VCMF carries 135 pF, sized from ``dual_settling``, and each B sits behind 8 kOhm and 10 pF of its own, which also gives B the single channel's source at its input: with the 135 pF directly on both inputs, B's phase margin fell to 36 degrees at fast. The falling full-scale step still reaches the other channel through REF (doc/notes/dual-crosstalk-ref-path.md).
     - ``dual_settling``: DAC-to-DAC impulse 0.359, 0.358, 0.350 and 0.446 nV s against 0.5; peak 2.08, 1.78, 2.42 and 2.09 LSB against 1 LSB, from the falling step, which stays in ``signoff/pending`` after the attempts of doc/notes/dual-crosstalk-ref-path.md. With 41 pF the rising step alone moved the other channel by 1.7 LSB.
   * - D6
     - Rppd falls to about 0.89 of nominal at fast while the 1 kOhm source does not, so the dual's span there would be 0.683 V with the single channel's core.
     - medium
     - Taken with D1, and a code-512 row on the dual against its own nominal line (0.19 V + code × 0.71 V / 1023, times 0.96786 for the lower REFN).
     - ``dual_static``: the worst code-512 error over 30 mismatch samples is 4.42 mV against 30 mV. The single channel's ``dac_static``: 3.94 mV.
   * - D7
     - The other channel's VG and DUMP differ by its A's offset, so its ladder current changes with its code by about 0.19 LSB on the victim.
     - low
     - A DC crosstalk row of the project at 0.25 LSB over the mismatch samples, with the 0.1 LSB target as a stretch row at every corner.
     - ``dual_static``, row ``dc_crosstalk``: worst 0.026 LSB over the 30 samples, and 0.0097, 0.0130, 0.0060 and 0.0156 LSB without mismatch at the four corners, so both the row and the target are met.
