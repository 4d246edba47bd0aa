* noise bench parameters, written with other suffixes and a continuation line

.param hold=2000n ramp=0.01m
+ top_hold=5e-6 noise=100mV noise_step=10ns
.param fall_start={ hold + ramp + top_hold }
.param stop={fall_start+ramp+hold}
.csparam fall_start={fall_start}
.end
