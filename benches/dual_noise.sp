* dual_noise: output noise from 100 Hz to 100 kHz, both channels at code 512, in each enable state
.include ../spice/twigdac_dual.spice
.include dual_fixture.spice
.include dual_codes.spice
.param vdd=1.2 vref=0.9

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}

.control
set num_threads=1
let supply = @vsupply[dc]
set level = "$&supply"
alter vcode_a9 dc = 0
alter vcode_b9 dc = 0
alter vref acmag = 1

* Plain operating point without the transient fallback, which would leave the dual in a false
* state whose noise comes out far too low, so a failed state stops the run
optran 1 1 1 0 0 0

* States: both enabled (OUT_A, then OUT_B), a alone, b alone
foreach case 1 2 3 4
  if $case = 1
    set state = both
    set channel = a
  end
  if $case = 2
    set channel = b
  end
  if $case = 3
    set state = a_alone
    set channel = a
    alter venable_b dc = $level
  end
  if $case = 4
    set state = b_alone
    set channel = b
    alter venable_a dc = $level
    alter venable_b dc = 0
  end

  noise v(out_$channel) vref dec 20 100 100k
  let noise_{$state}_{$channel}_uvrms = onoise_total*1e6
  print noise_{$state}_{$channel}_uvrms
  let value = onoise_total*1e6
  set noise_$case = "$&value"
end

* Worst of the four
let noise_uvrms = $noise_1
if $noise_2 > noise_uvrms
  let noise_uvrms = $noise_2
end
if $noise_3 > noise_uvrms
  let noise_uvrms = $noise_3
end
if $noise_4 > noise_uvrms
  let noise_uvrms = $noise_4
end
print noise_uvrms
.endc
.end
