* fostr__schmitt_buf_1 rise/fall skew on linear ramps, beside sky130_fd_sc_hd__buf_1

* ramps of 10 ns and 100 ns, then a fast edge pair for the stage delays
.param hold=20n settle=50n short=10n long=100n fast=0.1n
.param t1={hold} t2={t1+short+settle} t3={t2+short+settle}
.param t4={t3+long+settle} t5={t4+long+settle} t6={t5+fast+settle}
.param stop={t6+fast+settle}
.csparam supply={vdd}
.csparam short={short}
.csparam long={long}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam stop={stop}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 {t1} 0 {t1+short} {vdd} {t2} {vdd} {t2+short} 0
+ {t3} 0 {t3+long} {vdd} {t4} {vdd} {t4+long} 0
+ {t5} 0 {t5+fast} {vdd} {t6} {vdd} {t6+fast} 0)
xdut a vgnd vgnd vpwr vpwr x fostr__schmitt_buf_1
xkit a vgnd vgnd vpwr vpwr xk sky130_fd_sc_hd__buf_1
cx x 0 10f
cxk xk 0 10f

.control
set num_threads=1
set numdgt=7
* a 20 ps step moves the 10 ns skew by under 0.01% of the ramp against a 2 ps step at tt
tran 10p $&stop 0 20p
let half = supply/2

* input 50% points, each edge searched from its own start to the next edge
meas tran in_rise_10 when v(a)=$&half rise=1 from=$&t1 to=$&t2
meas tran in_fall_10 when v(a)=$&half fall=1 from=$&t2 to=$&t3
meas tran in_rise_100 when v(a)=$&half rise=1 from=$&t3 to=$&t4
meas tran in_fall_100 when v(a)=$&half fall=1 from=$&t4 to=$&t5
meas tran in_rise_fast when v(a)=$&half rise=1 from=$&t5 to=$&t6
meas tran in_fall_fast when v(a)=$&half fall=1 from=$&t6 to=$&stop

* output 50% points; a time before the window marks an edge that was not found
let x_rise_10 = -1
let x_fall_10 = -1
let x_rise_100 = -1
let x_fall_100 = -1
let x_rise_fast = -1
let x_fall_fast = -1
let kit_rise_10 = -1
let kit_fall_10 = -1
let kit_rise_100 = -1
let kit_fall_100 = -1
let kit_rise_fast = -1
let kit_fall_fast = -1
meas tran x_rise_10 when v(x)=$&half rise=1 from=$&t1 to=$&t2
meas tran x_fall_10 when v(x)=$&half fall=1 from=$&t2 to=$&t3
meas tran x_rise_100 when v(x)=$&half rise=1 from=$&t3 to=$&t4
meas tran x_fall_100 when v(x)=$&half fall=1 from=$&t4 to=$&t5
meas tran x_rise_fast when v(x)=$&half rise=1 from=$&t5 to=$&t6
meas tran x_fall_fast when v(x)=$&half fall=1 from=$&t6 to=$&stop
meas tran kit_rise_10 when v(xk)=$&half rise=1 from=$&t1 to=$&t2
meas tran kit_fall_10 when v(xk)=$&half fall=1 from=$&t2 to=$&t3
meas tran kit_rise_100 when v(xk)=$&half rise=1 from=$&t3 to=$&t4
meas tran kit_fall_100 when v(xk)=$&half fall=1 from=$&t4 to=$&t5
meas tran kit_rise_fast when v(xk)=$&half rise=1 from=$&t5 to=$&t6
meas tran kit_fall_fast when v(xk)=$&half fall=1 from=$&t6 to=$&stop

* fostr buffer
if (x_rise_10 gt t1) and (x_fall_10 gt t2)
  let rise_ns_10ns = (x_rise_10 - in_rise_10)*1e9
  let fall_ns_10ns = (x_fall_10 - in_fall_10)*1e9
  let skew_pct_10ns = abs(rise_ns_10ns - fall_ns_10ns)/(short*1e9)*100
  print rise_ns_10ns fall_ns_10ns skew_pct_10ns
else
  echo "no skew: X misses an edge of the 10 ns ramps"
end
if (x_rise_100 gt t3) and (x_fall_100 gt t4)
  let rise_ns_100ns = (x_rise_100 - in_rise_100)*1e9
  let fall_ns_100ns = (x_fall_100 - in_fall_100)*1e9
  let skew_pct_100ns = abs(rise_ns_100ns - fall_ns_100ns)/(long*1e9)*100
  print rise_ns_100ns fall_ns_100ns skew_pct_100ns
else
  echo "no skew: X misses an edge of the 100 ns ramps"
end
if x_rise_fast gt t5
  let stage_rise_ps = (x_rise_fast - in_rise_fast)*1e12
  print stage_rise_ps
else
  echo "no stage delay: X does not rise on the fast edge"
end
if x_fall_fast gt t6
  let stage_fall_ps = (x_fall_fast - in_fall_fast)*1e12
  print stage_fall_ps
else
  echo "no stage delay: X does not fall on the fast edge"
end

* kit buffer
if (kit_rise_10 gt t1) and (kit_fall_10 gt t2)
  let kit_rise_ns_10ns = (kit_rise_10 - in_rise_10)*1e9
  let kit_fall_ns_10ns = (kit_fall_10 - in_fall_10)*1e9
  let kit_skew_pct_10ns = abs(kit_rise_ns_10ns - kit_fall_ns_10ns)/(short*1e9)*100
  print kit_rise_ns_10ns kit_fall_ns_10ns kit_skew_pct_10ns
else
  echo "no skew: the kit buffer misses an edge of the 10 ns ramps"
end
if (kit_rise_100 gt t3) and (kit_fall_100 gt t4)
  let kit_rise_ns_100ns = (kit_rise_100 - in_rise_100)*1e9
  let kit_fall_ns_100ns = (kit_fall_100 - in_fall_100)*1e9
  let kit_skew_pct_100ns = abs(kit_rise_ns_100ns - kit_fall_ns_100ns)/(long*1e9)*100
  print kit_rise_ns_100ns kit_fall_ns_100ns kit_skew_pct_100ns
else
  echo "no skew: the kit buffer misses an edge of the 100 ns ramps"
end
if kit_rise_fast gt t5
  let kit_stage_rise_ps = (kit_rise_fast - in_rise_fast)*1e12
  print kit_stage_rise_ps
else
  echo "no stage delay: the kit buffer does not rise on the fast edge"
end
if kit_fall_fast gt t6
  let kit_stage_fall_ps = (kit_fall_fast - in_fall_fast)*1e12
  print kit_stage_fall_ps
else
  echo "no stage delay: the kit buffer does not fall on the fast edge"
end

* both skews on the 100 ns ramp must exist, and the kit's must not be zero
let both_100ns = (x_rise_100 gt t3) and (x_fall_100 gt t4) and (kit_rise_100 gt t3) and (kit_fall_100 gt t4)
if both_100ns
  if kit_skew_pct_100ns gt 0
    let ratio_to_kit_100ns = skew_pct_100ns/kit_skew_pct_100ns
    print ratio_to_kit_100ns
  else
    echo "no ratio: the kit buffer shows no skew on the 100 ns ramps"
  end
else
  echo "no ratio: an edge of the 100 ns ramps is missing"
end
.endc
.end
