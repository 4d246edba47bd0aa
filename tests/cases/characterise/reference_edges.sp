* fostr__schmitt_inv_1 reference edges, A rising then falling, tt 25C 1.8 V
.lib @MODELS@ tt
.include @NETLIST@
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-9

* slew is the 20% to 80% time of the input ramp
.param vdd=1.8 slew=@SLEW@n load=@LOAD@p
* the hold lets the stack nodes settle before the falling edge
.param ramp={slew / 0.6} rise_at=1n hold=200n
.param fall_at={rise_at + ramp + hold}
.csparam stop={fall_at + ramp + 40n}

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)
x1 a vgnd vnb vpb vpwr y fostr__schmitt_inv_1
cload y 0 {load}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 10p
wrdata edges.txt v(a) v(y)
quit
.endc
.end
