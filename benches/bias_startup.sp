twigdac bias start-up after a supply ramp and after EN rises
.param vdd=1.2 vref=0.9
.param ramp=1u powered=0 enable_delay=2u enable_edge=0
.include ../spice/twigdac.spice

* Supply, ramped from zero unless powered
Vsupply vdd 0 PWL(0 {vdd*powered} 1u {vdd*powered} {1u+ramp} {vdd})
Vground vss 0 0

* Reference through its source resistance
Vref ref_source 0 {vref}
Rsource ref_source ref 1k

* At slow_cold the kit's MOS models stall with 'timestep too small' on REF during the 1 us
* ramp with the default 1 pA abstol, as dac_function does at slow (doc/notes/function-timestep-slow.md).
.option abstol=1e-11 chgtol=1e-15

* Output load
Cload out vss 20p
Rload out vss 50k

* Code 512 through kit inverters
Vone one_input 0 0
Vzero zero_input 0 PULSE(0 {vdd} 0 1n 1n 1 2)
X_d9 d9 one_input vdd vss sg13g2_inv_1
X_d8 d8 zero_input vdd vss sg13g2_inv_1
X_d7 d7 zero_input vdd vss sg13g2_inv_1
X_d6 d6 zero_input vdd vss sg13g2_inv_1
X_d5 d5 zero_input vdd vss sg13g2_inv_1
X_d4 d4 zero_input vdd vss sg13g2_inv_1
X_d3 d3 zero_input vdd vss sg13g2_inv_1
X_d2 d2 zero_input vdd vss sg13g2_inv_1
X_d1 d1 zero_input vdd vss sg13g2_inv_1
X_d0 d0 zero_input vdd vss sg13g2_inv_1

* Enable, high with the supply or rising after enable_delay
Venable enable_input 0 PULSE({vdd*enable_edge} 0 {1u+ramp+enable_delay} 1n 1n 1 2)
X_en en enable_input vdd vss sg13g2_inv_1

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd vss twigdac

* The bias current is taken from the voltage on the bias resistor, which is the core current
* times a fixed resistance, so the 2 % window is 2 % of that voltage. Both outputs mirror the
* same gate line, so they settle with it. The core is called dead when that voltage stays
* under 20 mV (its lowest running value is 43 mV).
.control
set num_threads=1
set worst = 0
set complete = 1

foreach case 1 2 3

  * Case settings
  if $case = 1
    alterparam ramp=1u
    alterparam powered=0
    alterparam enable_edge=0
    set name = startup_ramp_1us_us
    set stop = 20u
    set step = 10n
    set maxstep = 100n
    set before = 15u
  end
  if $case = 2
    alterparam ramp=100u
    alterparam powered=0
    alterparam enable_edge=0
    set name = startup_ramp_100us_us
    set stop = 130u
    * At slow_cold, steps of up to 500 ns stalled with 'timestep too small' on REF near
    * VDD = 0.41 V, where the drivers start to resolve (doc/notes/bias-startup-stall-mirror.md)
    set step = 100n
    set maxstep = 100n
    set before = 125u
  end
  if $case = 3
    alterparam ramp=1u
    alterparam powered=1
    alterparam enable_edge=1
    set name = startup_enable_us
    set stop = 25u
    set step = 10n
    set maxstep = 100n
    set before = 20u
  end
  reset
  save v(vdd) v(en) v(xdut.xbias.xcore.res_top)
  tran $step $stop 0 $maxstep

  * Final values, from the last point
  let last = length(time) - 1
  let bias = v(xdut.xbias.xcore.res_top)
  let vdd_final = v(vdd)[last]
  let bias_final = bias[last]
  let ending = time ge $before
  let drift = vecmax(abs(bias - bias_final)*ending)

  * Reference instant, the first point past the level
  if $case = 3
    let past = v(en) ge vdd_final/2
  else
    let past = v(vdd) ge 0.95*vdd_final
  end
  let start = vecmin(time + (1 - past))

  * Last point outside the window
  let outside = abs(bias - bias_final) gt 0.02*bias_final
  let settled = vecmax(time*outside)

  * A missing event, a dead core or a drifting end value gives no figure
  let valid = 1
  if start > $stop
    let valid = 0
  end
  if settled <= 0
    let valid = 0
  end
  if bias_final < 20m
    let valid = 0
  end
  if drift > 0.005*bias_final
    let valid = 0
  end

  if valid > 0
    let result = (settled - start)*1e6
    if result < 0
      let result = 0
    end
    echo "$name = $&result"
    if result > $worst
      set worst = "$&result"
    end
  else
    echo "$name failed: no settled bias found"
    set complete = 0
  end
end

if $complete > 0
  echo "startup_us = $worst"
else
  echo "startup_us not given: a case failed"
end
.endc
.end
