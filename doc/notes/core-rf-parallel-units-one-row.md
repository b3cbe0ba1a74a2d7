# R_F's series metal over its goal with every parallel unit in one row

In the first redraw for R_F of 1 + 2/9 units, `python3 layout/core.py --report` gave `rf_metal_ohm` = 12.48 Ohm against the goal of 12 Ohm, with `out_wire_ohm` at 5.56 Ohm.

Cause: that cut put the series unit and the two-unit string in row 1 and all four parallel units in row 2. The whole of R_F's current then reached OUT through channel 2, the TopMetal1 riser and its two via stacks, where the old core sent two fifths of it straight into channel 0's OUT track. The extra slots that the string's links took in channels 0 and 1 also lengthened every stub.

Fix: two parallel units sit in row 1 beside the series unit and two in row 2, and the string sits in row 2, where its middle net is a short track in channel 2. OUT is tapped in channel 1 as well for the string's end. A search over the places of both groups that kept each group's centroid on the centre column then picked R_INJ's string so that three of its links are straps in channel 1. The report gives `rf_metal_ohm` = 9.93 Ohm, `out_wire_ohm` = 3.48 Ohm and `inj_return_ohm` = 5.51 Ohm, and `signoff run signoff/core.toml` passed with them.
