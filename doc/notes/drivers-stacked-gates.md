# Decoder skew from stacked gates

The kit's nand3, nor3 and o21ai cells switch their output through a stack of two or three transistors in one direction and are up to 90 ps slower than an inverter, so the thermometer legs lagged the binary legs by up to 119 ps.

Fix: the stacked decoder gates get double drive, and each binary bit goes through an a21oi_1 with its inputs tied, which gives the binary path the same kind of stage. The worst spread is now 64 ps at typical and 103 ps at slow. Lower skew would need custom gates.

The hand-written decoder was later replaced by the one routed from `rtl/decoder.sv`, whose skew is given in doc/logic.md.
