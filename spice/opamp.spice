* twigdac opamp: two-stage Miller amplifier with PMOS inputs near the low rail

.subckt opamp inp inn out ibias en vdd vss

* Bias diode and PMOS mirrors
XMdiode ibias ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ 4 units, near weak inversion at 5 uA
XMtail tail ibias vdd vdd sg13_lv_pmos w=320u l=1u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u $ 32 units, 40 uA, halves the pair's thermal noise
XMsource out ibias vdd vdd sg13_lv_pmos w=800u l=1u ng=80 ad=152p as=155p pd=830.4u ps=851u $ 80 units, 100 uA, saturated down to 0.15 V

* Input pair, bulk on the common source
XMin_p stage1 inp tail tail sg13_lv_pmos w=1200u l=2u ng=120 ad=228p as=231p pd=1245.6u ps=1266.2u $ 1200 um for flicker, weak inversion at 20 uA for gm
XMin_n mirror inn tail tail sg13_lv_pmos w=1200u l=2u ng=120 ad=228p as=231p pd=1245.6u ps=1266.2u $ matches XMin_p

* Mirror load
XMmirror_in mirror mirror vss vss sg13_lv_nmos w=48u l=6u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u $ W/L 8 for 20 uA at the former VGS, long L keeps its noise share low
XMmirror_out stage1 mirror vss vss sg13_lv_nmos w=48u l=6u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u $ matches XMmirror_in

* Second stage
* At 125 C the pair's VSG falls to about 0.2 V, which leaves stage1 a window of under 100 mV
* between the mirror's saturation voltage and the pair's. Resize the driver and the mirror together.
XMdriver out stage1 vss vss sg13_lv_nmos w=45u l=1u ng=5 ad=9.9p as=9.9p pd=56.2u ps=56.2u $ VGS close to the mirror's from 45 to 130 uA

* Miller compensation
* A longer XRzero helps A with its 20 pF load but hurts B. Once the pair's gm times Rz exceeds one,
* B's crossover runs up into the mirror pole. The wide pair puts several pF on VG, which costs A
* phase near its crossover, so the capacitor is as large as one PCell allows and Rz splits the
* margin between A and B.
XRzero stage1 miller vss rppd w=1u l=24u b=0 m=1 $ 6.2 kOhm, zero near the 20 pF output pole
XCmiller miller out cap_cmim w=72u l=72u m=1 $ 7.8 pF, just under the PCell's 8 pF, keeps A's crossover near 3 MHz

* Enable
XMinv_p disable en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, drives two gates
XMinv_n disable en vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, drives two gates
XMbias_off ibias en vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds every PMOS gate at vdd
XMstage1_off stage1 disable vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ keeps XMdriver off
XMout_off out disable vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, takes about 1 us for 20 pF; a fast pull-down kicks VG, the legs and VCMF

.ends opamp
