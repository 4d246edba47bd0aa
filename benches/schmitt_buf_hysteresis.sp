* fostr__schmitt_buf_1 hysteresis from one quasi-static up-then-down triangle, beside sky130_fd_sc_hd__buf_1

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
xdut a vgnd vgnd vpwr vpwr x fostr__schmitt_buf_1
xkit a vgnd vgnd vpwr vpwr xk sky130_fd_sc_hd__buf_1

* a low starting input implies both outputs at VGND
.ic v(x)=0 v(xk)=0

.control
set num_threads=1
set numdgt=7
tran $&step $&stop 0 $&step
let half = supply/2

* defaults that fail the checks below when a measurement finds nothing
let t_rise = 0
let t_fall = 0
let x_high_min = 0
let x_low_max = supply
let kit_t_rise = 0
let kit_t_fall = 0
let kit_high_min = 0
let kit_low_max = supply
meas tran x_held find v(x) at=$&hold
meas tran t_rise when v(x)=$&half rise=1
meas tran t_fall when v(x)=$&half fall=1
meas tran a_rise find v(a) at=$&t_rise
meas tran a_fall find v(a) at=$&t_fall
meas tran kit_held find v(xk) at=$&hold
meas tran kit_t_rise when v(xk)=$&half rise=1
meas tran kit_t_fall when v(xk)=$&half fall=1
meas tran kit_a_rise find v(a) at=$&kit_t_rise
meas tran kit_a_fall find v(a) at=$&kit_t_fall

* after each crossing X must stay on its new side to the end of the leg
let after_rise = t_rise + step
let after_fall = t_fall + step
meas tran x_high_min min v(x) from=$&after_rise to=$&top
meas tran x_low_max max v(x) from=$&after_fall to=$&stop
let kit_after_rise = kit_t_rise + step
let kit_after_fall = kit_t_fall + step
meas tran kit_high_min min v(xk) from=$&kit_after_rise to=$&top
meas tran kit_low_max max v(xk) from=$&kit_after_fall to=$&stop

let rising_leg = (x_held lt half) and (t_rise gt hold) and (t_rise lt top) and (x_high_min gt half)
let falling_leg = rising_leg and (t_fall gt top) and (t_fall lt stop) and (x_low_max lt half)
if rising_leg
  let vplus = a_rise
  print vplus
else
  echo "no window: X does not rise once on the rising leg"
end
if falling_leg
  let vminus = a_fall
  print vminus
else
  echo "no window: X does not fall once on the falling leg"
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

* kit buffer switching points, for comparison only
let kit_rising_leg = (kit_held lt half) and (kit_t_rise gt hold) and (kit_t_rise lt top) and (kit_high_min gt half)
let kit_falling_leg = kit_rising_leg and (kit_t_fall gt top) and (kit_t_fall lt stop) and (kit_low_max lt half)
if kit_rising_leg
  let kit_vplus_frac = kit_a_rise/supply
  print kit_vplus_frac
else
  echo "no switching point: the kit buffer does not rise once on the rising leg"
end
if kit_falling_leg
  let kit_vminus_frac = kit_a_fall/supply
  print kit_vminus_frac
else
  echo "no switching point: the kit buffer does not fall once on the falling leg"
end
.endc
.end
