* dual_static: both channels at code 512, the other channel at codes 0 and 1023, then each alone
.include ../spice/twigdac_dual.spice
.include dual_fixture.spice
.include dual_codes.spice
.param vdd=1.2 vref=0.9

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}

.control
set num_threads=1
save v(out_a) v(out_b)
let supply = @vsupply[dc]
set level = "$&supply"
let span = $temp - 27
let homotopy = 0
if $temp < 0
  if supply < 1.1
    let homotopy = 1
  end
end

* States: a 512 with b at 0 and 1023, b 512 with a at 0 and 1023, a alone, b alone
foreach case 1 2 3 4 5 6
  if $case = 1
    set state = both_other0
    set victim = a
    set other = b
  end
  if $case = 2
    set state = both_other1023
  end
  if $case = 3
    set state = both_other1023
    set victim = b
    set other = a
  end
  if $case = 4
    set state = both_other0
  end
  if $case = 5
    set state = b_alone
    alter venable_a dc = $level
  end
  if $case = 6
    set state = a_alone
    set victim = a
    set other = b
    alter venable_a dc = 0
    alter venable_b dc = $level
  end

  * Victim at 512, the other channel at 0 or 1023
  set source = $level
  alter vcode_{$victim}9 dc = 0
  foreach bit 0 1 2 3 4 5 6 7 8
    alter vcode_{$victim}$bit dc = $level
  end
  if $case = 2
    set source = 0
  end
  if $case = 3
    set source = 0
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9
    alter vcode_{$other}$bit dc = $source
  end

  * A plain op finds every state at the corner's own temperature but at slow_cold, where the
  * shared bias still leaves gmin stepping late for some states. There the state is solved at
  * 27 C and then once more at -40 C, starting from the first solution. The transient fallback
  * is off, so a state that still fails stops the run.
  optran 1 1 1 0 0 0
  if homotopy = 0
    op
    let reading_{$state}_{$victim}_c512 = v(out_$victim)
  else
    dc temp 27 $temp $&span
    let reading_{$state}_{$victim}_c512 = v(out_$victim)[1]
  end
  print reading_{$state}_{$victim}_c512
  destroy all
end
.endc
.end
