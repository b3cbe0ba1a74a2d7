* dac_ramp: operating points at 128 consecutive codes from code {first}, for the full ramp outside CI
.include ../spice/twigdac.spice
.include fixture.spice
.param vdd=1.2 vref=0.9 first=0
.csparam first={first}

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac

vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd}
venable en_in 0 dc 0

* The code sources, set by the loop below; each gives the complement of its bit
vcode9 d9_in 0 dc 0
vcode8 d8_in 0 dc 0
vcode7 d7_in 0 dc 0
vcode6 d6_in 0 dc 0
vcode5 d5_in 0 dc 0
vcode4 d4_in 0 dc 0
vcode3 d3_in 0 dc 0
vcode2 d2_in 0 dc 0
vcode1 d1_in 0 dc 0
vcode0 d0_in 0 dc 0

.control
set num_threads=1
let supply = @vsupply[dc]
set level = "$&supply"
set gmin_stepping = 0
let code = first
let last = first + 127

while code <= last
  let remaining = code
  let bit = 0
  while bit <= 9
    let high = remaining - 2*floor(remaining/2)
    let remaining = floor(remaining/2)
    let source = $level*(1-high)
    set index = "$&bit"
    alter vcode$index dc = source
    let bit = bit + 1
  end

  * As in dac_static: source stepping first, and a gmin-stepping retry where ngspice
  * fell back to a transient
  optran 0 $gmin_stepping 1 1e-11 1e-9 0
  op
  if v(out) < 0.1
    set label = "$&code"
    echo "Note: code $label solved again with gmin stepping"
    set gmin_stepping = 1
    optran 0 1 1 1e-11 1e-9 0
    op
  end

  let out_level = v(out)
  set label = "$&code"
  echo "out_c$label = $&out_level"
  destroy all
  let code = code + 1
end
.endc
.end
