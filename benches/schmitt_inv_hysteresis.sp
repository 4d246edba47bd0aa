* fostr__schmitt_inv_1 hysteresis from one quasi-static up-then-down triangle

* the input rises from vlow to vhigh and falls back, at a slope of VDD per leg
.param vlow=0 vhigh={vdd} hold=2u leg=200u step=20n
.param rise_time={leg*(vhigh-vlow)/vdd}
.csparam supply={vdd}
.csparam hold={hold}
.csparam top={hold+rise_time}
.csparam stop={hold+2*rise_time}
.csparam step={step}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 {vlow} {hold} {vlow} {hold+rise_time} {vhigh} {hold+2*rise_time} {vlow})
xdut a vgnd vgnd vpwr vpwr y fostr__schmitt_inv_1

* a low starting input implies Y at VPWR
.ic v(y)={vdd}

.control
set num_threads=1
set numdgt=7
tran $&step $&stop 0 $&step
let half = supply/2

* defaults that fail the checks below when a measurement finds nothing
let t_fall = 0
let t_rise = 0
let y_low_max = supply
let y_high_min = 0
meas tran y_held find v(y) at=$&hold
meas tran t_fall when v(y)=$&half fall=1
meas tran t_rise when v(y)=$&half rise=1
meas tran a_fall find v(a) at=$&t_fall
meas tran a_rise find v(a) at=$&t_rise

* after each crossing Y must stay on its new side to the end of the leg
let after_fall = t_fall + step
let after_rise = t_rise + step
meas tran y_low_max max v(y) from=$&after_fall to=$&top
meas tran y_high_min min v(y) from=$&after_rise to=$&stop

let rising_leg = (y_held gt half) and (t_fall gt hold) and (t_fall lt top) and (y_low_max lt half)
let falling_leg = rising_leg and (t_rise gt top) and (t_rise lt stop) and (y_high_min gt half)
if rising_leg
  let vplus = a_fall
  print vplus
else
  echo "no window: Y does not fall once on the rising leg"
end
if falling_leg
  let vminus = a_rise
  print vminus
else
  echo "no window: Y does not rise once on the falling leg"
end
* an output that is stuck or crosses more than once a leg has no window to speak of
if rising_leg and falling_leg
  let vplus_frac = vplus/supply
  let vminus_frac = vminus/supply
  let width_v = vplus - vminus
  let centre_frac = (vplus + vminus)/(2*supply) - 0.5
  print vplus_frac vminus_frac width_v centre_frac
else
  let width_v = 0
  print width_v
end
.endc
.end
