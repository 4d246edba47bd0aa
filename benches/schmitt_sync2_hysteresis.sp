* fostr__schmitt_sync2_1 hysteresis from one quasi-static up-then-down triangle, seen on the net x into the first flop

* the input rises from vlow to vhigh and falls back, at a slope of VDD per leg
.param vlow=0 vhigh={vdd} hold=2u leg=200u step=20n
.param rise_time={leg*(vhigh-vlow)/vdd}
.csparam supply={vdd}
.csparam hold={hold}
.csparam top={hold+rise_time}
.csparam stop={hold+2*rise_time}
.csparam step={step}

* CLK is held low, so the first master is open and x drives only the gates of its input clocked inverter
* (XMP11 and XMN11), with no load added
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 0
va a 0 pwl(0 {vlow} {hold} {vlow} {hold+rise_time} {vhigh} {hold+2*rise_time} {vlow})
xdut a clk vgnd vgnd vpwr vpwr q fostr__schmitt_sync2_1

* a low starting input implies x at VGND
.ic v(xdut.x)=0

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
meas tran x_held find v(xdut.x) at=$&hold
meas tran t_rise when v(xdut.x)=$&half rise=1
meas tran t_fall when v(xdut.x)=$&half fall=1
meas tran a_rise find v(a) at=$&t_rise
meas tran a_fall find v(a) at=$&t_fall

* after each crossing x must stay on its new side to the end of the leg
let after_rise = t_rise + step
let after_fall = t_fall + step
meas tran x_high_min min v(xdut.x) from=$&after_rise to=$&top
meas tran x_low_max max v(xdut.x) from=$&after_fall to=$&stop

let rising_leg = (x_held lt half) and (t_rise gt hold) and (t_rise lt top) and (x_high_min gt half)
let falling_leg = rising_leg and (t_fall gt top) and (t_fall lt stop) and (x_low_max lt half)
if rising_leg
  let vplus = a_rise
  print vplus
else
  echo "no window: x does not rise once on the rising leg"
end
if falling_leg
  let vminus = a_fall
  print vminus
else
  echo "no window: x does not fall once on the falling leg"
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
