# Model ramp missed the transistors' bow

The first model took each opamp's systematic offset as one number, measured on a unity-gain buffer loaded as at code 512. Against the full 1024-code ramp of the whole DAC at typical (`make ramp`), its nominal ramp had a worst INL of 0.05 LSB where the transistors gave −0.24 LSB at code 512, a symmetric bow.

Cause: A's input error follows its output. An operating point of the whole DAC at codes 0, 512 and 1023 put VG − VP at +553, +110 and −354 uV, a slope of −1.27 mV per volt at OUT, and VP 0.26 mV higher at code 1023, where B sinks the whole ladder current. A leg steered into VG sees A's error across it, and the number of such legs falls with the code, so an error that falls with OUT bows the ramp. B's error moves V_CM and with it the ladder current, which adds a smaller bow.

Fix: the nominal deck runs A in its feedback network with OUT near 0.19 V and near 0.90 V, and B sinking none and all of the ladder current. The model takes VG − DUMP as a straight line in V_OUT and DUMP − VCMF as a straight line in B's current, and solves the whole network for every code. At typical the slope came out at −1.27 mV/V and B's line at 8.9 Ohm, and the nominal ramp now lies within 0.07 mV of the transistors' at every code, with a worst INL of −0.32 LSB against −0.24.
