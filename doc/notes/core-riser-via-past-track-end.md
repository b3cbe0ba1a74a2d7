# Via2 arrays of the new risers overhung their tracks

When R_F and R_INJ were split about the dummy centre column, the redrawn core failed DRC rule V2.c1 (Metal2 endcap enclosure of Via2) in `signoff run signoff/core.toml`: 160 times in the first run and 10 times in the second.

Cause: the via stacks of the OUT and VSS risers are 6 um long, the VG spine lands on channel 0 over its 6 um width, and the OUT wire now lands with a 2 um wide array. A track ends 0.7 um beyond its outermost pin, so the outer cuts of these arrays lay past the end of the track (the first run, at the OUT stack in channel 2 and the spine in channel 0), and then past the end of the OUT track at the OUT pin (the second run). This is the failure of the first drawn core again, met from the other side: that time the arrays were narrowed to 1 um, which now would cost about 5 Ohm a landing at the kit's worst-case 20 Ohm a cut.

Fix: every via stack, and the Via2 arrays of the spine and the OUT wire, draw their own Metal2 pad under the cuts, so a track ends where it ends and the array keeps its width. The third run was DRC clean.

The same redraw first let channel 2's OUT track replace channel 0's as the landing of the OUT wire, so the wire ran up beside the array to channel 2 and its Via2 met no Metal2. The picture showed it before any run. The wire now lands on channel 0's track only.
