# Core wiring report lost a kit module under parallel runs

A clean-clone CI run stopped in the core configuration: bench `core_wiring` gave no value at slow, with `FileNotFoundError: /tmp/pnpMPA_code_pre.py`, so the goals on `link_spread_ohm` and `bus_drop_mv` had no figure. The other three corners of the same bench passed, and an earlier clean-clone run had passed throughout.

Cause: `layout/core.py` imports the kit's PyCell library, `sg13g2_pycell_lib`. For each device module with `#ifdef` lines the library writes a preprocessed copy to a fixed name in the temporary folder (`<module>_pre.py`), loads it and deletes it. signoff starts the four corner runs of `core_wiring` at once, so one run deleted a copy while another was still loading it. The failure depends on timing, which is why only one run of one CI run showed it.

Fix: `layout/core.py` points `tempfile` at a folder of its own while it imports the library, and removes the folder afterwards. `tests/test_layout_tempdir.py` checks that every preprocessed module is opened in such a folder and that four imports in parallel succeed. Both tests failed on the previous `layout/core.py`; the parallel test failed in each of four runs on this machine.
