IMPAQ zero IF, RF tone on the LO at 0, 90 and 180 degrees
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 rf_amp=2m first=60n segment=72n measure=32

vsupply vdd 0 {vdd}
vphase phase 0 pwl(0 0 {first} 0 {first+1p} 90 {first+segment} 90 {first+segment+1p} 180)
brf src 0 v={rf_amp}*cos(2*pi*f_lo*time + v(phase)*pi/180)
xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xhold lo_hold 0 lo_release vhi={vdd}
xbed src lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd 0 testbed

.include bench/testbed_options.spice

.include bench/mismatch_options.spice

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
* the step is held to 1/64 of the LO period, so its pattern repeats every
* period. a free step leaves a numerical wobble of about 0.2 % at ss_cold,
* which the drift check refuses
.tran 20p {first+2*segment} 0 {1/(64*f_lo)}

.control
set filetype=binary
run
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
write zero_if.raw if_i if_q
.endc
.end
