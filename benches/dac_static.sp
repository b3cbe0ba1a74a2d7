* dac_static: operating points at both ends, mid-scale and both sides of every major carry
.include ../spice/twigdac.spice
.include fixture.spice
.include static_codes.spice
.param vdd=1.2 vref=0.9

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

.control
set num_threads=1
let supply = @vcode9[dc]
set level = "$&supply"
set gmin_stepping = 0

foreach code 0 1023 511 512 127 128 255 256 383 384 639 640 767 768 895 896
  let remaining = $code
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let high = remaining - 2*floor(remaining/2)
    let remaining = floor(remaining/2)
    let source = $level*(1-high)
    alter vcode$bit dc = source
  end

  * Each op starts from zero. Source stepping finds it in a few hundred Newton iterations
  * where gmin stepping takes over a thousand at typical, but it fails at every code at
  * slow_cold. ngspice then falls back to a transient, cut here to 1 ns so that OUT stays
  * near 0 V, and the code is solved again with gmin stepping, as is every code after it.
  * measure/post.py checks that each such transient was followed by a retry.
  optran 0 $gmin_stepping 1 1e-11 1e-9 0
  op
  if v(out) < 0.1
    echo "Note: code $code solved again with gmin stepping"
    set gmin_stepping = 1
    optran 0 1 1 1e-11 1e-9 0
    op
  end

  let out_c$code = v(out)
  print out_c$code
  destroy all
end
.endc
.end
