IMPAQ LO timing at the switch gates
.include spice/coil.spice
.include spice/frontend.spice
* the drawn core is flat, so the replica switch takes its cell from here
.include spice/mixer.spice
.include bench/fixtures.spice

* read 12 ns after the release, where every gap of nominal devices lies
* within 0.1 ps of its settled value at tt, ss_cold and ff_hot (make wakeup on commit 0ecd6e9)
.param f_lo=2.44e9 settle=12n periods=8 threshold_current=20u

vsupply vdd 0 {vdd}
vrf src 0 0
xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xhold lo_hold 0 lo_release vhi={vdd}
xbed src lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd 0 testbed
.include bench/testbed_options.spice

.include bench/mismatch_options.spice

* switch threshold, one switch of a spare mixer at a constant current with its
* source at the RF node's mean voltage. it runs in the transient, because an
* operating point of the whole front end after the transient landed in a wrong
* state in one sample at ss_cold
ebuffer sense 0 xbed.xfe.rf 0 1
rmean sense mean 2k
cmean mean 0 1p
ereplica source 0 mean 0 1
ireplica vdd gate {threshold_current}
xreplica source gate 0 0 0 gate source source source 0 mixer

* a leak of about 1 nA gives the replica's gate a dc path while source
* stepping ramps its current, which otherwise lost the operating point of
* two mismatch samples at ss_cold
rleak gate 0 1g

.save v(xbed.xfe.xback.sw_0) v(xbed.xfe.xback.sw_90) v(xbed.xfe.xback.sw_180) v(xbed.xfe.xback.sw_270) v(xbed.xfe.rf)
.save v(gate)
* trapezoidal steps of 4 ps. read by cubic crossings, the gap and dead time
* lie within 0.06 ps of a run with 1 ps steps at tt, ss_cold and ff_hot, in
* 0.6 of the cpu time of 2 ps steps. gear's 4 ps steps read them 0.24 ps high
* at ff_hot, where the edges are fastest, and its 8 ps steps 0.18 and 0.26 ps
* high at tt and ss_cold
.option method=trap
.tran 1p {settle+periods/f_lo} 0 4p

.control
set filetype=binary
run
let gate_0 = v(xbed.xfe.xback.sw_0)
let gate_90 = v(xbed.xfe.xback.sw_90)
let gate_180 = v(xbed.xfe.xback.sw_180)
let gate_270 = v(xbed.xfe.xback.sw_270)
let rf = v(xbed.xfe.rf)
write lo_timing.raw gate_0 gate_90 gate_180 gate_270 rf
let threshold = v(gate)[length(v(gate)) - 1]
write lo_threshold.raw threshold
.endc
.end
