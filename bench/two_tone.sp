IMPAQ two tones above the LO, third-order products at the IF
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

* p_tone is the power of each tone available from the 50 ohm source, in dBm.
* the record is one period of the tones' common frequency only while f_one
* is a whole multiple of f_two - f_one; the post refuses any other record
.param f_lo=2.44e9 f_one=2e6 f_two=2.2e6 p_tone=-40 settle=40n
.param tone_amp={sqrt(8*50*1e-3*pwr(10,p_tone/10))}
.param record={1/(f_two-f_one)}

vsupply vdd 0 {vdd}
vone src tone sin(0 {tone_amp} {f_lo+f_one})
vtwo tone 0 sin(0 {tone_amp} {f_lo+f_two})
xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xhold lo_hold 0 lo_release vhi={vdd}
xbed src lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd 0 testbed

.include bench/testbed_options.spice

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
.tran 20p {settle+record}

.control
set filetype=binary
run
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
write two_tone.raw if_i if_q
.endc
.end
