* dac_noise: output noise from 100 Hz to 100 kHz at code 512, then at codes 0 and 1023
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* Code 512: the sources give the complement of each bit
vcode9 d9_in 0 dc 0
vcode8 d8_in 0 dc {vdd}
vcode7 d7_in 0 dc {vdd}
vcode6 d6_in 0 dc {vdd}
vcode5 d5_in 0 dc {vdd}
vcode4 d4_in 0 dc {vdd}
vcode3 d3_in 0 dc {vdd}
vcode2 d2_in 0 dc {vdd}
vcode1 d1_in 0 dc {vdd}
vcode0 d0_in 0 dc {vdd}

.control
set num_threads=1
alter vref acmag = 1

* Code 512 with every generator's total. The summary keeps one point of the spectrum, so a
* second run without it gives the spectrum.
noise v(out) vref dec 20 100 100k 1000
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
print all > noise_totals.txt
noise v(out) vref dec 20 100 100k
setplot noise3
wrdata noise_spectrum.txt onoise_spectrum

* Code 0, the noisiest code, with every source high
let level = @vcode8[dc]
alter vcode9 dc = level
noise v(out) vref dec 20 100 100k
setplot noise6
let noise_code0_uvrms = onoise_total*1e6
echo "noise_code0_uvrms = $&noise_code0_uvrms"

* Code 1023, every source low
alter vcode9 dc = 0
alter vcode8 dc = 0
alter vcode7 dc = 0
alter vcode6 dc = 0
alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
noise v(out) vref dec 20 100 100k
setplot noise8
let noise_code1023_uvrms = onoise_total*1e6
echo "noise_code1023_uvrms = $&noise_code1023_uvrms"
.endc
.end
