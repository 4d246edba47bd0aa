* noise bench parameters with the ramp as an expression

.param hold=2u ramp={4*hold} top_hold=5u
.param fall_start={hold+ramp+top_hold}
.end
