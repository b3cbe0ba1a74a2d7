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

  * No transient fallback, so a state that fails stops the run
  optran 1 1 1 0 0 0
  op
  let reading_{$state}_{$victim}_c512 = v(out_$victim)
  print reading_{$state}_{$victim}_c512
  destroy all
end
.endc
.end
