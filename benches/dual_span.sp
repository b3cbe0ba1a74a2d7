* dual_span: both channels at codes 0 and 1023, in each enable state
.include ../spice/twigdac_dual.spice
.include dual_fixture.spice
.include dual_codes.spice
.param vdd=1.08 vref=0.9

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}

.control
set num_threads=1
save v(out_a) v(out_b) v(ref)
let supply = @vsupply[dc]
set level = "$&supply"

* States: both enabled, a alone, b alone
foreach case 1 2 3
  if $case = 1
    set state = both
    alter venable_a dc = 0
    alter venable_b dc = 0
  end
  if $case = 2
    set state = a_alone
    alter venable_a dc = 0
    alter venable_b dc = $level
  end
  if $case = 3
    set state = b_alone
    alter venable_a dc = $level
    alter venable_b dc = 0
  end

  foreach code 0 1023
    if $code = 0
      set source = $level
    else
      set source = 0
    end
    foreach bit 0 1 2 3 4 5 6 7 8 9
      alter vcode_a$bit dc = $source
      alter vcode_b$bit dc = $source
    end

    * No transient fallback, so a state that fails stops the run
    optran 1 1 1 0 0 0
    op
    let reading_{$state}_a_c$code = v(out_a)
    let reading_{$state}_b_c$code = v(out_b)
    let reading_{$state}_ref_c$code = v(ref)
    print reading_{$state}_a_c$code reading_{$state}_b_c$code reading_{$state}_ref_c$code
    destroy all
  end
end
.endc
.end
