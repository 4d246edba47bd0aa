* fostr__schmitt_inv_1 leakage with A high, tt 25C 1.8 V
.lib @MODELS@ tt
.include @NETLIST@
.temp 25

* the default gmin and abstol are larger than the picoamp leakage currents, so both are lowered
.option noinit klu gmin=1e-15 abstol=1e-16 reltol=1e-6

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 1.8
x1 a vgnd vnb vpb vpwr y fostr__schmitt_inv_1

.control
op
* a source delivers power when its current, which ngspice counts from + to - inside it, is negative
let leakage_nw = -1e9 * (v(vpwr) * i(vpwr) + v(vpb) * i(vpb) + v(vgnd) * i(vgnd) + v(vnb) * i(vnb) + v(a) * i(va))
print leakage_nw
quit
.endc
.end
