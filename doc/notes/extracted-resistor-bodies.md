# Extracted rppd bodies stalled the operating point

With the core's layout key set, `dac_span` at typical ran for over 8 minutes in dynamic gmin stepping, against a few seconds on the schematic, and `core_static` took 51 s a sample instead of 3 s. The logs gave singular-matrix warnings on nets such as `xcore.net_100_141_835`.

Cause: Magic extracts each rppd body as a net of its own. It carries the body's capacitance to the substrate and to its neighbours (about 11 fF and 1 fF), but no device terminal, so in DC it hangs on the 1e15 Ohm that signoff adds to a floating net. Its 332 such nets left the default solver with pivots near 1e-15 S. Removing the body capacitors from a copy of the netlist, or solving with KLU, brought `core_static` back to 4 s and 2.6 s with the same figures.

Fix: both configurations set `rshunt=1e12` in `[spice]`, so every node sees 1 TOhm to ground. `core_static` then takes about 4 s a sample and `dac_span` 12 s, and their figures agree with the KLU runs within 1 uV. The shunt leaks under 1 pA from any node, 3e-5 of an LSB current. KLU was not used because it breaks `.noise`.
