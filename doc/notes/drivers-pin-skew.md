# Pin skew from unequal input inverters

The first cut buffered d9 to d7 with inv_4 and the binary pins with inv_1. The heavier input load made the d9 edge 71 ps late, and the spread between legs at 511 to 512 reached 75 to 114 ps.

Cause: the bench drives every pin through the same kit inverter, so a larger input cell loads its pin more.

Fix: the same inv_2 on every code pin.

The hand-written decoder was later replaced by the one routed from `rtl/decoder.sv`, whose skew is given in doc/logic.md.
