# Full ramp on transistors

`make ramp` solves the operating point of the whole DAC at every one of the 1024 codes at the typical corner (tt, 1.2 V, 27 C), with the core extracted from its layout and without mismatch. The codes run in eight runs of 128 (`benches/dac_ramp.sp` through `signoff/extra/extra.toml`), each code solved from zero by source stepping as in `dac_static`. The same target runs the model bench at typical and compares its nominal ramp, which also has no mismatch, with the transistors' (`python3 -m measure.ramp`). It takes about 75 CPU-minutes, so it stays outside CI.

INL and DNL are taken against the line through codes 0 and 1023.

| Figure | Transistors | Model |
|---|---|---|
| Output at code 0 | 0.19120 V | 0.19125 V |
| Output at code 512 | 0.54777 V | 0.54774 V |
| Output at code 1023 | 0.90397 V | 0.90398 V |
| LSB | 0.6967 mV | |
| Worst INL | −0.238 LSB at code 512 | −0.318 LSB |
| INL range | −0.238 to +0.085 LSB | −0.318 to +0.078 LSB |
| Worst DNL | −0.089 LSB at the carry into 896 | −0.072 LSB |
| DNL range | −0.089 to +0.056 LSB | −0.072 to +0.068 LSB |
| Monotonic | yes | yes |
| Error of code 512 from 0.5453 V | +2.42 mV | |
| Largest difference, transistors less model | | +0.064 mV at code 703 |
| Largest INL difference | | +0.12 LSB at code 639 |

Every one of the 1024 operating points converged by source stepping, and none needed the gmin retry.

The ramp bows below its end-point line, by −0.24 LSB at mid-scale. Its cause is opamp A's input error, which falls by 1.27 mV for each volt at OUT, together with a smaller share from B's error as it sinks more of the ladder current (doc/notes/model-missed-bow.md). The same error makes the steps across the carries drift in `dac_function`, from about 1.05 LSB at low codes to about 0.91 LSB at code 895, while the single-LSB steps at both ends stay at 1.00 LSB. A's error shifts the current of every leg in VG by the same amount whatever its weight, and at a major carry one unary leg leaves VG while seven binary legs enter it. The model without the opamps' errors puts every major carry at +0.087 LSB, and with them from +0.035 LSB at code 127 to −0.059 LSB at code 895, against +0.005 and −0.089 LSB on transistors. The model, with both errors taken from block simulations, lands within 0.07 mV of the transistors at every code.

The code-512 error of +2.42 mV is above the 2 mV systematic budget of the plan, and well inside the 30 mV row, which `dac_static` holds over 30 mismatch samples.

These figures come from `make ramp` on the present decoder netlist (`flow/decoder_routed.v`, routed without port buffers), which printed every figure above as the earlier run on the port-buffered decoder had, to the last digit printed. The decoder only sets logic levels, so the operating points do not depend on its netlist. Without mismatch every run of the same sources gives the same figures.
