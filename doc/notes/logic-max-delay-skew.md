# Tighter maximum delay did not match the decoder paths

The first routed decoder had its thermometer selects about 0.5 ns behind the binary ones at the slow corner. The thermometer paths carry two gate levels, and each buffered pin of D[9:7] drives 8 to 12 gates, partly through an extra buffer, while a binary select is one and2 or nor2 between the port buffers and its pin drives 2 gates.

Two flow settings were tried to pull the thermometer paths in:

- `set_max_delay` of 0.7 ns instead of 2 ns. Repair upsized nearly every port buffer, the binary ones too (buf_16 on two code pins), the setup slack at slow came out at -0.08 ns, and the skew at slow only fell from 0.61 to 0.43 ns.
- `ABC_CLOCK_PERIOD_IN_PS = 300`, so that ABC maps for delay. The netlist and its timing came out unchanged.

Fix: none in the flow. The bound stays at 2 ns, which the flow meets with 1 ns to spare, and the skew is measured and reported (doc/logic.md). Lower skew would need the EN gating and the thermometer decode in one level of cells with matched drive, which the stock flow does not keep.
