# Via2 arrays overhung the ends of two Metal2 tracks

The first drawn core failed DRC rule V2.c1 (Metal2 endcap enclosure of Via2) in the first runs of `signoff run signoff/core.toml --only drc,lvs`, where the VG spine lands on the VG tracks of channels 0 and 1 and where the OUT wire lands on the OUT track of channel 0.

Cause: a track ends 0.7 um beyond the centre of its outermost pin, so that it just covers a 1.4 um head stub. The spine and the OUT wire are 2 um wide, and `layout/core.py` filled their whole width with cuts, so the outer cuts lay past the end of a track that ends at the wire.

Fix: where a Metal3 wire lands on a track, the Via2 array is 1 um wide and centred on the wire. The wire still covers it, and DRC is clean.
