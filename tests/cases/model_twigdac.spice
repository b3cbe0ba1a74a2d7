* Top cell with its opamps renamed and listed B first, and the ports of its cells
.subckt core ref vg dump out vss sum_u1 dump_u1 term
.ends core

.subckt opamp inp inn out ibias en vdd vss
.ends opamp

.subckt cmdiv ref vcmf vss
.ends cmdiv

.subckt twigdac d0 en ref out vdd vss
xdrivers d0 en sum_u1 dump_u1 term vdd vss drivers
xbuffer vcmf vp vp ibias_b en vdd vss opamp
xcore ref vg vp out vss
+ sum_u1 dump_u1 term core
xoutput vp vg out ibias_a en vdd vss opamp
xbias ibias_a ibias_b en vdd vss bias
xcmdiv ref vcmf vss cmdiv
xwire_vg vg vss cparasitic c=40f
.ends twigdac
