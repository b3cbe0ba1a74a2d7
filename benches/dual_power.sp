* dual_power: supply power at code 512 with both channels enabled and with each alone, then with both EN low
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

* Both channels at code 512
alter vcode_a9 dc = 0
alter vcode_b9 dc = 0

* Power-down: both EN low, averaged over a transient
alter venable_a dc = $level
alter venable_b dc = $level
save i(vsupply)
tran 10n 5u 0 100n
meas tran idle_current avg i(vsupply) from=3u to=5u
let idle = -idle_current*1e9
set powerdown = "$&idle"
destroy all

* Enabled states: both, a alone, b alone. The circuit is static there, so the operating point
* gives the average power. The transient fallback is off, so a state that fails stops the run.
save i(vsupply)
foreach case 1 2 3
  if $case = 1
    set state = both
    alter venable_a dc = 0
    alter venable_b dc = 0
  end
  if $case = 2
    set state = a_alone
    alter venable_b dc = $level
  end
  if $case = 3
    set state = b_alone
    alter venable_a dc = $level
    alter venable_b dc = 0
  end
  optran 1 1 1 0 0 0
  op
  let power = -i(vsupply)*$level*1e6
  let power_{$state}_uw = power
  print power_{$state}_uw
  set power_$case = "$&power"
  destroy all
end

let power_uw = $power_1
let power_standby_uw = $power_2
if $power_3 > $power_2
  let power_standby_uw = $power_3
end
let powerdown_current_na = $powerdown
print power_uw power_standby_uw powerdown_current_na
.endc
.end
