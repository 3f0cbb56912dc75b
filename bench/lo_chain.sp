IMPAQ LO chains into the switch gates, block bench
.include spice/mixer.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 settle=40n periods=8 threshold_current=20u vcm_in={0.28*vdd}

vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xhold hold 0 lo_release vhi={vdd}

xchain_0 lo_0 sw_0 lo_bias lo_level hold vdd 0 lo_buffer
xchain_90 lo_90 sw_90 lo_bias lo_level hold vdd 0 lo_buffer
xchain_180 lo_180 sw_180 lo_bias lo_level hold vdd 0 lo_buffer
xchain_270 lo_270 sw_270 lo_bias lo_level hold vdd 0 lo_buffer

* bias with its outputs on resistors at their usual voltages
xbias ibias_lna ibias_i ibias_q ibleed_i ibleed_q vcm_out lo_bias lo_level hold rf_rest vdd_bias 0 bias
rlna ibias_lna 0 9k
rsink_i vdd_bias ibias_i 30k
rsink_q vdd_bias ibias_q 30k
rbleed_i ibleed_i 0 5.5k
rbleed_q ibleed_q 0 5.5k

* switches into baseband nodes held at the tia input common mode
xmixer rf sw_0 sw_90 sw_180 sw_270 bb bb bb bb 0 mixer
vbaseband bb 0 {vcm_in}
xw_rf rf 0 cparasitic c=50f
xrf_rest rf rf_rest 0 rppd w=0.5u l=380u
xw_0 sw_0 0 cparasitic c=23f
xw_90 sw_90 0 cparasitic c=23f
xw_180 sw_180 0 cparasitic c=23f
xw_270 sw_270 0 cparasitic c=23f

* switch threshold from a spare switch at a constant current, fed from
* ground so that the chains' supply current stays clean
vreplica source 0 {vcm_in}
ireplica 0 gate {threshold_current}
xreplica source gate 0 0 0 gate source source source 0 mixer

* supply power of the four chains and of the bias in mW
bpower power 0 v=-1000*v(vdd)*i(vsupply)
bpower_bias power_bias 0 v=-1000*v(vdd_bias)*i(vsupply_bias)

.save v(sw_0) v(sw_90) v(sw_180) v(sw_270) v(rf) v(gate) v(power) v(power_bias)
.tran 1p {settle+periods/f_lo} 0 2p
.meas tran chain_mw avg v(power) from={settle} to={settle+periods/f_lo}
.meas tran bias_mw avg v(power_bias) from={settle} to={settle+periods/f_lo}

.control
set filetype=binary
run
let gate_0 = v(sw_0)
let gate_90 = v(sw_90)
let gate_180 = v(sw_180)
let gate_270 = v(sw_270)
let rf = v(rf)
write lo_timing.raw gate_0 gate_90 gate_180 gate_270 rf
let threshold = v(gate)[length(v(gate)) - 1]
write lo_threshold.raw threshold
.endc
.end
