IMPAQ core transimpedance at zero IF, RF current on the LO at 0, 90 and 180 degrees
.include spice/coil.spice
.include spice/lna.spice
.include spice/frontend.spice
.include spice/lo_buffer.spice
.include spice/bias.spice
.include spice/bleed.spice
.include spice/lo_bias.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 rf_amp=2m first=60n segment=60n measure=32

vsupply vdd 0 {vdd}
vphase phase 0 pwl(0 0 {first} 0 {first+1p} 90 {first+segment} 90 {first+segment+1p} 180)
brf src 0 v={rf_amp}*cos(2*pi*f_lo*time + v(phase)*pi/180)

* the LNA with its coils, fed from 50 ohm, is the RF current's source, and the
* ammeter between it and the core reads that current
rsource src rf_in 50
xinput rf_in lna_out ibias_lna vdd 0 frontend_input
vprobe lna_out rf 0

xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xhold lo_hold 0 lo_release vhi={vdd}
xbuffer_0 lo_0 sw_0 lo_bias lo_level lo_hold vdd 0 lo_buffer
xbuffer_90 lo_90 sw_90 lo_bias lo_level lo_hold vdd 0 lo_buffer
xbuffer_180 lo_180 sw_180 lo_bias lo_level lo_hold vdd 0 lo_buffer
xbuffer_270 lo_270 sw_270 lo_bias lo_level lo_hold vdd 0 lo_buffer

xrf_rest rf rf_rest 0 rppd w=0.5u l=380u
xcore rf sw_0 sw_90 sw_180 sw_270 if_i_p if_i_n if_q_p if_q_n vcm_out ibias_i ibias_q ibleed_i ibleed_q vdd 0 core
xbias ibias_lna ibias_i ibias_q ibleed_i ibleed_q vcm_out lo_bias lo_level lo_hold rf_rest vdd 0 bias

xcm vcm vdd 0 filter_cm
xload_ip if_i_p vcm 0 if_load
xload_in if_i_n vcm 0 if_load
xload_qp if_q_p vcm 0 if_load
xload_qn if_q_n vcm 0 if_load

* tia inputs, rf node and outputs start at their common modes, which some
* mismatch samples of the extracted core need to find an operating point
.nodeset v(rf)={0.28*vdd} v(xcore.bb_0)={0.28*vdd} v(xcore.bb_90)={0.28*vdd}
+ v(xcore.bb_180)={0.28*vdd} v(xcore.bb_270)={0.28*vdd}
+ v(if_i_p)={vdd/2} v(if_i_n)={vdd/2} v(if_q_p)={vdd/2} v(if_q_n)={vdd/2}

* klu, because the extracted core's coupling capacitors leave the default
* solver factorising for most of the run
.option klu

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vprobe)
* the step is held to 1/64 of the LO period, so its pattern repeats every
* period and leaves no numerical wobble at the slow corner
.tran 20p {first+2*segment} 0 {1/(64*f_lo)}

.control
set filetype=binary
run
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
let rf_current = i(vprobe)
write core_gain.raw if_i if_q rf_current
.endc
.end
