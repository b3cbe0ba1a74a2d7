# Unloaded opamp buffers gave a one-sided offset

The first spread deck of the model ran 16 opamps as unity-gain buffers with no load, all at the same 0.25 V input. At slow all 16 offsets came out positive, from 0.34 to 0.98 mV, so their standard deviation (about 0.18 mV) hid a shift of about 0.7 mV that every opamp shares.

Cause: the shift is systematic and moves with the output current. The second stage needs a slightly different drive for each load, and the first stage's finite gain refers that to the input. In the nominal deck at slow, a buffer sinking 15 uA sat 1.05 mV high and one sourcing 5 uA 0.73 mV high. A and B work at opposite ends: at code 512 A sources about 23 uA into R_F and the load, and B sinks the dumped ladder current of about 15 uA.

Fix: the even opamps of `spread.sp` source 23 uA and the odd ones sink 15 uA. The mean of each half is taken as the systematic offset of A and of B, and the sigma is pooled about the two means. At slow that gives 0.33 and 0.97 mV with a sigma of 0.19 mV. A's systematic offset enters the nominal ramp, because a leg steered into VG then sees less voltage than one steered into DUMP.
