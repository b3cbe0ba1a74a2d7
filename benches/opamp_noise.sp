* opamp_noise: input-referred noise of opamp A in its code 1023 feedback network, 100 Hz to 100 kHz
.include ../spice/opamp.spice
.include ../spice/bias.spice
.param vdd=1.2 vref=0.9

vsupply vdd 0 dc {vdd}
venable en 0 dc {vdd}

* Bias block, its spare output on a diode like the opamp's own
xbias ibias_a ibias_b en vdd 0 bias
xm_spare ibias_b ibias_b vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ same as the opamp's bias diode

* Opamp A with R_F, R_INJ and C_F built as in the core, no ladder leg on VG
vcm vp 0 dc 0.25 ac 1
xopamp vp vg out ibias_a en vdd 0 opamp
xr_f_1 vg f_1 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_f_2 f_1 out 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_f_3 f_1 out 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_f_4 f_1 out 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_f_5 f_1 out 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_f_6 f_1 f_2 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_f_7 f_2 out 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_a vg 0 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_b vg 0 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_1 vg inj_1 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_2 inj_1 inj_2 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_3 inj_2 inj_3 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_4 inj_3 inj_4 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_5 inj_4 inj_5 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_6 inj_5 inj_6 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_inj_7 inj_6 0 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xc_f vg out cap_cmim w=25.9u l=25.9u m=1 $ 1.0 pF as in the core
cvg vg 0 1.5p $ switches and wiring on VG
cload out 0 20p $ output load
rload out 0 50k $ output load

* Copy of the network around a noiseless amplifier. Its input-referred noise is that of the
* resistors alone, which we subtract in power to leave the opamp and its bias.
vcm_ref vp_ref 0 dc 0.25 ac 1
eamp out_ref 0 vp_ref vg_ref 1e6 $ noiseless amplifier
xr_fr_1 vg_ref fr_1 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_fr_2 fr_1 out_ref 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_fr_3 fr_1 out_ref 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_fr_4 fr_1 out_ref 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_fr_5 fr_1 out_ref 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_fr_6 fr_1 fr_2 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_fr_7 fr_2 out_ref 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_a vg_ref 0 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_b vg_ref 0 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_1 vg_ref injr_1 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_2 injr_1 injr_2 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_3 injr_2 injr_3 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_4 injr_3 injr_4 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_5 injr_4 injr_5 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_6 injr_5 injr_6 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xr_injr_7 injr_6 0 0 rppd w=1u l=77.575u b=0 m=1 $ core unit, 20 kOhm
xc_fr vg_ref out_ref cap_cmim w=25.9u l=25.9u m=1 $ 1.0 pF as in the core
cvg_ref vg_ref 0 1.5p $ switches and wiring on VG
cload_ref out_ref 0 20p $ output load
rload_ref out_ref 0 50k $ output load

.control
set num_threads=1
op

* The bias block can settle at zero current, so check the loop before any noise figure
let vg_error = abs(v(vg) - v(vp))
let out_level = v(out)
if vg_error > 0.005 or out_level < 0.8 or out_level > 1.0
  echo "opamp_noise: bad operating point, vg - vp = $&vg_error V, out = $&out_level V"
  quit 1
end

* Both spectra on one grid, 20 points a decade from 100 Hz, so points 20 and 40 are 1 kHz and 10 kHz
noise v(out) vcm dec 20 100 100k
noise v(out_ref) vcm_ref dec 20 100 100k

let total = noise2.inoise_total^2 - noise4.inoise_total^2
let spot_1k = noise1.inoise_spectrum[20]^2 - noise3.inoise_spectrum[20]^2
let spot_10k = noise1.inoise_spectrum[40]^2 - noise3.inoise_spectrum[40]^2
if total <= 0 or spot_1k <= 0 or spot_10k <= 0
  echo "opamp_noise: resistor noise exceeds the total"
  quit 1
end

let input_noise_nv = sqrt(total/99900)*1e9
let input_noise_1khz_nv = sqrt(spot_1k)*1e9
let input_noise_10khz_nv = sqrt(spot_10k)*1e9
echo "input_noise_nv = $&input_noise_nv"
echo "input_noise_1khz_nv = $&input_noise_1khz_nv"
echo "input_noise_10khz_nv = $&input_noise_10khz_nv"
.endc
.end
