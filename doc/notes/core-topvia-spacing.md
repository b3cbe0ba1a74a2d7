# TopVia1 array drawn at the Via1 spacing

The TopVia1 array that joins C_F's top plate to the VG bus failed DRC rule TV1.b (0.42 um space) twelve times in the first `signoff run signoff/core.toml --only drc,lvs`.

Cause: the via array helper in `layout/core.py` follows V1.b1 and Vn.b1, which ask for 0.29 um in one direction once an array has more than three rows and three columns. It set that direction to 0.29 um outright, so the 4 by 4 TopVia1 array, which needs 0.42 um, got 0.29 um between its rows.

Fix: the helper widens the space of a large array to at least 0.29 um and never narrows it. DRC is clean.
