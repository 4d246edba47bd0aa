* fostr__schmitt_inv_1 output edges for a slow noisy input, counted at a sky130_fd_sc_hd__inv_1 on Y, beside two kit inverters in series

* a 10 us ramp up and later down, with uniform noise of +-0.1 V that takes a new value every 10 ns
.param hold=2u ramp=10u top_hold=5u noise=0.1 noise_step=10n
.param fall_start={hold+ramp+top_hold}
.param stop={fall_start+ramp+hold}
.csparam supply={vdd}
.csparam fall_start={fall_start}
.csparam stop={stop}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vramp ramp 0 pwl(0 0 {hold} 0 {hold+ramp} {vdd} {fall_start} {vdd} {fall_start+ramp} 0)
vnoise a ramp dc 0 trrandom(1 {noise_step} 0 {noise} 0)
xdut a vgnd vgnd vpwr vpwr y fostr__schmitt_inv_1
xload y vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1
xkit a vgnd vgnd vpwr vpwr yk sky130_fd_sc_hd__inv_1
xkit_load yk vgnd vgnd vpwr vpwr outk sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set numdgt=7
tran 1n $&stop 0 1n
let half = supply/2

* span of the noisy input
meas tran input_min min v(a)
meas tran input_max max v(a)

* crossings of VDD/2 at each load's output, which follows A, rising leg first
let points = length(time)
let later = time[1,points-1]
let on_rising = later lt fall_start
let on_falling = later ge fall_start
let out_high = v(out) gt half
let out_edges = abs(out_high[1,points-1] - out_high[0,points-2])
let kit_high = v(outk) gt half
let kit_edges = abs(kit_high[1,points-1] - kit_high[0,points-2])

let output_edges_per_input_edge = floor(mean(out_edges*on_rising)*(points-1) + 0.5)
print output_edges_per_input_edge
let output_edges_per_input_edge = floor(mean(out_edges*on_falling)*(points-1) + 0.5)
print output_edges_per_input_edge
let kit_output_edges_per_input_edge = floor(mean(kit_edges*on_rising)*(points-1) + 0.5)
print kit_output_edges_per_input_edge
let kit_output_edges_per_input_edge = floor(mean(kit_edges*on_falling)*(points-1) + 0.5)
print kit_output_edges_per_input_edge
.endc
.end
