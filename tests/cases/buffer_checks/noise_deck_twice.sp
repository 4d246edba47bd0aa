* noise bench parameters with the ramp set twice

.param hold=2u ramp=10u top_hold=5u
.param ramp=20u
.param fall_start={hold+ramp+top_hold}
.end
