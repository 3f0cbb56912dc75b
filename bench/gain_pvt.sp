IMPAQ zero-IF gain at one supply and temperature, RF tone on the LO
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 rf_amp=2m first=65n measure=32

vsupply vdd 0 {vdd}
brf src 0 v={rf_amp}*cos(2*pi*f_lo*time)
xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xhold lo_hold 0 lo_release vhi={vdd}
xbed src lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd 0 testbed

.include bench/testbed_options.spice

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
* the step is held to 1/64 of the LO period, so its pattern repeats every
* period and leaves no numerical wobble at the slow corner
.tran 20p {first} 0 {1/(64*f_lo)}

.control
set filetype=binary
run
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
write gain_pvt.raw if_i if_q
.endc
.end
