# Decoder subcircuit not found by signoff

Once `drivers` instantiated the routed decoder, `signoff sim` stopped before any simulation with "the schematic of drivers has no .subckt decoder, which drivers uses". The decoder was neither a `[[cell]]` of the configuration nor included by `spice/drivers.spice`.

Cause: signoff builds the netlist of a listed cell from its own schematic file and the cells that the configuration lists. It does not look for a subcircuit that the file only names.

Fix: `decoder` is listed as a leaf `[[cell]]` with `schematic = "spice/decoder.spice"`. A `.include decoder.spice` in `drivers.spice` was also found to work (dac_span gave the same figures both ways), but the cell keeps the generated netlist visible to signoff as a block of its own and leaves room for a `layout` key later.
