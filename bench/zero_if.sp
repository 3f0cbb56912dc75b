IMPAQ zero IF, RF tone on the LO at 0, 90 and 180 degrees
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 rf_amp=2m first=60n segment=60n measure=32

* steps_per_period > 0 holds the time step to that fraction of the LO period.
* the step pattern then repeats every period, which removes a numerical wobble
* of about 0.2 % at ss_cold that the drift check refuses, for about 10 % more cpu
.param steps_per_period=0 max_step={steps_per_period > 0 ? 1/(f_lo*steps_per_period) : 20p}

vsupply vdd 0 {vdd}
vphase phase 0 pwl(0 0 {first} 0 {first+1p} 90 {first+segment} 90 {first+segment+1p} 180)
brf src 0 v={rf_amp}*cos(2*pi*f_lo*time + v(phase)*pi/180)
xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xbed src lo_0 lo_90 lo_180 lo_270 if_i_p if_i_n if_q_p if_q_n vdd 0 testbed

.include bench/testbed_options.spice

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
.tran 20p {first+2*segment} 0 {max_step}

.control
set filetype=binary
run
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
write zero_if.raw if_i if_q
.endc
.end
