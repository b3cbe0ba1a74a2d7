# The spread deck found no operating point at fast

Once the model's block decks took their load currents from the whole DAC, the model bench stopped at fast with `spread.log: Note: Transient op started` (`signoff sim signoff/twigdac.toml model --corner fast`, extracted core). The loads there were 24.57 uA on the A-like buffers and 16.66 uA on the B-like ones, in place of the fixed 23 and 15 uA used before.

Cause: the spread deck solves 16 opamp buffers, 8 bias blocks and 400 resistors in one operating point. With those loads, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient, which took 40 CPU-seconds on its own. With the loads rounded to 24.5 and 16.6 uA it converged at once, so the failure is one of the solver's start, not of the circuit.

Fix: every buffer output gets `.nodeset` at its input level (0.25 V), where a working buffer sits anyway. The offset check of `model/blocks.py` still fails a buffer more than 50 mV off its input, so a bias block that stayed off would still stop the bench. At fast the deck then converged directly, and at typical it gave the same offsets as before to six digits in 4.8 s instead of 5.1 s.
