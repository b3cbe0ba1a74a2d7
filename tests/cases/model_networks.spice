* Resistor networks of known resistance, in units of size a (w=1u l=10u) and b (w=1u l=20u, two units)
.subckt networks top bottom left right vss

* top to bottom: one unit, then two in parallel (1.5 units), and a dead end on top
xr1 top middle vss rppd w=1u l=10u b=0 m=1
xr2 middle bottom vss rppd w=1u l=10u b=0 m=1
xr3 middle
+ bottom vss rppd w=1u l=10u b=0 m=1
xr4 top dead vss rppd w=1u l=10u b=0 m=1 $ carries no current

* left to vss: an unbalanced bridge of 1, 2, 2, 1 units with 1 unit across (1.4 units)
xr5 left p vss rppd w=1u l=10u b=0 m=1
xr6 left q vss rppd w=1u l=20u b=0 m=1
xr7 p vss vss rppd w=1u l=20u b=0 m=1
xr8 q vss vss rppd w=1u l=10u b=0 m=1
xr9 p q vss rppd w=1u l=20u b=0 m=2

* Devices that are no part of any network
xr10 vss vss vss rppd w=1u l=10u b=0 m=1
xm1 right left vss vss sg13_lv_nmos w=1u l=0.13u
.ends networks

.subckt other in out
xr1 in out 0 rppd w=1u l=10u b=0 m=1
.ends other
