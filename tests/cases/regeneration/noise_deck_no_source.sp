* a noisy ramp without its noise source
.param hold=2u ramp=10u top_hold=5u noise=0.1 noise_step=10n
.param fall_start={hold+ramp+top_hold}
.param stop={fall_start+ramp+hold}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vramp ramp 0 pwl(0 0 {hold} 0 {hold+ramp} {vdd} {fall_start} {vdd} {fall_start+ramp} 0)
.end
