twigdac_dual bias start-up: all four opamp currents after a supply ramp and after an EN rises
.param vdd=1.2 vref=0.9
.param ramp=1u powered=0 enable_delay=2u
.param a_before=1 a_after=1 b_before=1 b_after=1
.include ../spice/opamp.spice
.include ../spice/bias.spice

* The whole dual would cost far more and hides its bias lines, so the bench holds the bias
* block and its four real loads, wired as in twigdac_dual.

* Supply, ramped from zero unless powered
Vsupply vdd 0 PWL(0 {vdd*powered} 1u {vdd*powered} {1u+ramp} {vdd})
Vground vss 0 0

* Common mode of the opamps B, near VCMF
Vcommon vcmf 0 0.243

* Enables through kit inverters, each source the complement of its pin
Venable_a enable_a_input 0 PWL(0 {vdd*(1-a_before)} {1u+ramp+enable_delay} {vdd*(1-a_before)} {1u+ramp+enable_delay+1n} {vdd*(1-a_after)})
Venable_b enable_b_input 0 PWL(0 {vdd*(1-b_before)} {1u+ramp+enable_delay} {vdd*(1-b_before)} {1u+ramp+enable_delay+1n} {vdd*(1-b_after)})
X_en_a en_a enable_a_input vdd vss sg13g2_inv_1
X_en_b en_b enable_b_input vdd vss sg13g2_inv_1

xbias bias_a_a bias_b_a bias_a_b bias_b_b either en_a en_b vdd vss bias_dual

* Bias lines, each current read by a zero-volt source
Vsense_a_a ibias_a_a bias_a_a 0
Vsense_b_a ibias_b_a bias_b_a 0
Vsense_a_b ibias_a_b bias_a_b 0
Vsense_b_b ibias_b_b bias_b_b 0

* Opamps as in each channel. The core's feedback is stood in for by a divider with the
* channel's noise gain of about 4.2, so each opamp A sits at VCMF as it does on the chip.
xa_a vp_a vg_a out_a ibias_a_a en_a vdd vss opamp
xb_a vcmf vp_a vp_a ibias_b_a either vdd vss opamp
Rfeedback_a out_a vg_a 32k
Rinput_a vg_a vp_a 10k
xa_b vp_b vg_b out_b ibias_a_b en_b vdd vss opamp
xb_b vcmf vp_b vp_b ibias_b_b either vdd vss opamp
Rfeedback_b out_b vg_b 32k
Rinput_b vg_b vp_b 10k

* Output loads
Cload_out_a out_a vss 20p
Rload_out_a out_a vss 50k
Cload_vp_a vp_a vss 20p
Rload_vp_a vp_a vss 50k
Cload_out_b out_b vss 20p
Rload_out_b out_b vss 50k
Cload_vp_b vp_b vss 20p
Rload_vp_b vp_b vss 50k

* Quiet pins at slow_cold during the ramp, as in bias_startup
.option abstol=1e-11 chgtol=1e-15

* Each current must settle within 2 % of its final value, the last point. A current that
* should run and ends under 2.5 uA, or that should be off and ends over 0.25 uA, or that
* still drifts over the last stretch, gives no figure.
.control
set num_threads=1
set worst = 0
set complete = 1

foreach case 1 2 3 4 5 6

  * Case settings: expected currents in the order a_a b_a a_b b_b
  alterparam ramp=1u
  alterparam powered=1
  set stop = 14u
  set before = 10u
  if $case = 1
    alterparam powered=0
    alterparam a_before=1
    alterparam a_after=1
    alterparam b_before=1
    alterparam b_after=1
    set name = startup_ramp_both_us
    set expect = ( 1 1 1 1 )
  end
  if $case = 2
    alterparam powered=0
    alterparam a_before=1
    alterparam a_after=1
    alterparam b_before=0
    alterparam b_after=0
    set name = startup_ramp_a_us
    set expect = ( 1 1 0 1 )
  end
  if $case = 3
    alterparam powered=0
    alterparam a_before=0
    alterparam a_after=0
    alterparam b_before=1
    alterparam b_after=1
    set name = startup_ramp_b_us
    set expect = ( 0 1 1 1 )
  end
  if $case = 4
    alterparam a_before=0
    alterparam a_after=1
    alterparam b_before=0
    alterparam b_after=1
    set name = startup_enable_both_us
    set expect = ( 1 1 1 1 )
  end
  if $case = 5
    alterparam a_before=0
    alterparam a_after=1
    alterparam b_before=1
    alterparam b_after=1
    set name = startup_enable_a_us
    set expect = ( 1 1 1 1 )
  end
  if $case = 6
    alterparam a_before=1
    alterparam a_after=1
    alterparam b_before=0
    alterparam b_after=1
    set name = startup_enable_b_us
    set expect = ( 1 1 1 1 )
  end
  reset
  save v(vdd) v(en_a) v(en_b) i(vsense_a_a) i(vsense_b_a) i(vsense_a_b) i(vsense_b_b)
  tran 10n $stop 0 100n

  * The expected states go in the new plot, since an older vector of the same name hides them
  compose expected values $expect

  * Reference instant: the supply at 95 %, or the rising EN at half the supply
  let last = length(time) - 1
  let vdd_final = v(vdd)[last]
  if $case < 4
    let past = v(vdd) ge 0.95*vdd_final
  end
  if $case = 4
    let past = v(en_a) ge vdd_final/2
  end
  if $case = 5
    let past = v(en_a) ge vdd_final/2
  end
  if $case = 6
    let past = v(en_b) ge vdd_final/2
  end
  let start = vecmin(time + 1 - past)
  let ending = time ge $before

  let valid = 1
  if start > $stop
    let valid = 0
    echo "$name: the reference instant was not found"
  end

  * Each line: state at the end, drift, last point outside 2 %
  let settled = 0
  let position = 0
  foreach line a_a b_a a_b b_b
    let current = i(vsense_$line)
    let final = current[last]
    let on = expected[position]
    let drift = vecmax(abs(current - final)*ending)
    if on > 0
      if final < 2.5u
        let valid = 0
        echo "$name: the $line current never starts"
      end
      if drift > 0.005*final
        let valid = 0
        echo "$name: the $line current still drifts"
      end
      let outside = abs(current - final) gt 0.02*final
      let line_settled = vecmax(time*outside)
      if line_settled > settled
        let settled = line_settled
      end
    else
      if final > 0.25u
        let valid = 0
        echo "$name: the $line current runs while its opamp is off"
      end
    end
    let final_ua = final*1e6
    echo "$name bias_$line final $&final_ua uA"
    let position = position + 1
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
