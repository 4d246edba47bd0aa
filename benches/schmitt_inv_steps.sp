* fostr__schmitt_inv_1 thresholds confirmed by stepped transients

* thresholds first, from the same quasi-static triangle as inv_hysteresis
.param hold=2u leg=200u step=20n
.param dwell=20u delta=10m edge=1n
.param vp={vdd/2} vm={vdd/2}
.csparam supply={vdd}
.csparam top={hold+leg}
.csparam stop={hold+2*leg}
.csparam step={step}
.csparam hold={hold}
.csparam dwell={dwell}
.csparam stop_steps={4*(hold+dwell)+hold}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 {hold} 0 {hold+leg} {vdd} {hold+2*leg} 0)
xdut a vgnd vgnd vpwr vpwr y fostr__schmitt_inv_1

* steps: from each rail to the threshold just short of it, then just past it
vs s 0 pwl(
+ 0 0 {hold} 0 {hold+edge} {vp-delta}
+ {hold+dwell} {vp-delta} {hold+dwell+edge} 0
+ {2*hold+dwell} 0 {2*hold+dwell+edge} {vp+delta}
+ {2*hold+2*dwell} {vp+delta} {2*hold+2*dwell+edge} {vdd}
+ {3*hold+2*dwell} {vdd} {3*hold+2*dwell+edge} {vm+delta}
+ {3*hold+3*dwell} {vm+delta} {3*hold+3*dwell+edge} {vdd}
+ {4*hold+3*dwell} {vdd} {4*hold+3*dwell+edge} {vm-delta}
+ {4*hold+4*dwell} {vm-delta})
xstep s vgnd vgnd vpwr vpwr z fostr__schmitt_inv_1

* a low starting input implies a high output
.ic v(y)={vdd} v(z)={vdd}

.control
set num_threads=1
set numdgt=7
let half = supply/2
tran $&step $&stop 0 $&step
* defaults that leave both confirmations at 0 when the triangle finds no threshold
let t_fall = 0
let t_rise = 0
let vplus = half
let vminus = half
meas tran t_fall when v(y)=$&half fall=1
meas tran t_rise when v(y)=$&half rise=1
meas tran vplus find v(a) at=$&t_fall
meas tran vminus find v(a) at=$&t_rise
let plus_found = (t_fall gt hold) and (t_fall lt top)
let minus_found = (t_rise gt top) and (t_rise lt stop)
set plus_found = $&plus_found
set minus_found = $&minus_found
alterparam vp = $&vplus
alterparam vm = $&vminus
reset

tran 10n $&stop_steps 0 10n
let half = supply/2

* each window is one dwell at a stepped level, after a hold at the rail
let w1 = hold
let w2 = w1 + hold + dwell
let w3 = w2 + hold + dwell
let w4 = w3 + hold + dwell
let w1_end = w1 + dwell
let w2_end = w2 + dwell
let w3_end = w3 + dwell
let w4_end = w4 + dwell
meas tran below_vplus_min min v(z) from=$&w1 to=$&w1_end
meas tran above_vplus_end find v(z) at=$&w2_end
meas tran above_vminus_max max v(z) from=$&w3 to=$&w3_end
meas tran below_vminus_end find v(z) at=$&w4_end

let low_rail = 0.1*supply
let high_rail = 0.9*supply
let vplus_confirmed = $plus_found and (below_vplus_min gt half) and (above_vplus_end lt low_rail)
let vminus_confirmed = $minus_found and (above_vminus_max lt half) and (below_vminus_end gt high_rail)
print vplus_confirmed vminus_confirmed
.endc
.end
