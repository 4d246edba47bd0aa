* noise bench parameters without the hold at the top

.param hold=2u ramp=10u noise=0.1 noise_step=10n
.param fall_start={hold+ramp+top_hold}
.end
