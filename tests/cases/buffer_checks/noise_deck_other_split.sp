* noise bench parameters that split the counts elsewhere

.param hold=2u ramp=10u top_hold=5u noise=0.1 noise_step=10n
.param fall_start={hold+ramp}
.end
