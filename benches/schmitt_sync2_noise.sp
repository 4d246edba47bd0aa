* fostr__schmitt_sync2_1 edges on the net x into the first flop for a slow noisy input

* a 10 us ramp up and later down, with uniform noise of +-0.1 V that takes a new value every 10 ns
.param hold=2u ramp=10u top_hold=5u noise=0.1 noise_step=10n
.param fall_start={hold+ramp+top_hold}
.param stop={fall_start+ramp+hold}
.csparam supply={vdd}
.csparam fall_start={fall_start}
.csparam stop={stop}

* CLK is held low, so the first master is open and x drives only the gates of its input clocked inverter
* (XMP11 and XMN11); no load is added, where the buffer's bench puts 10 fF on X
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 0
vramp ramp 0 pwl(0 0 {hold} 0 {hold+ramp} {vdd} {fall_start} {vdd} {fall_start+ramp} 0)
vnoise a ramp dc 0 trrandom(1 {noise_step} 0 {noise} 0)
xdut a clk vgnd vgnd vpwr vpwr q fostr__schmitt_sync2_1

.control
set num_threads=1
set numdgt=7
tran 1n $&stop 0 1n
let half = supply/2

* the saved input must span the rails widened by the noise
meas tran input_min min v(a)
meas tran input_max max v(a)
set wr_singlescale
set wr_vecnames
wrdata noise_waves.txt v(a) v(xdut.x)

* crossings of VDD/2 between neighbouring samples, rising leg first, split where the falling ramp starts
let points = length(time)
let later = time[1,points-1]
let on_rising = later lt fall_start
let on_falling = later ge fall_start
let x_high = v(xdut.x) gt half
let x_edges = abs(x_high[1,points-1] - x_high[0,points-2])

let output_edges_per_input_edge = floor(mean(x_edges*on_rising)*(points-1) + 0.5)
print output_edges_per_input_edge
let output_edges_per_input_edge = floor(mean(x_edges*on_falling)*(points-1) + 0.5)
print output_edges_per_input_edge
.endc
.end
