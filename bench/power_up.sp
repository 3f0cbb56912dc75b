IMPAQ power-up on hold, the whole front end with every LO input low
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param tramp=100n record=20u
.csparam tramp={tramp} record={record}

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vrf src 0 0

* every lo input low and the hold asserted, each behind 100 ohm
rlo_0 lo_0 0 100
rlo_90 lo_90 0 100
rlo_180 lo_180 0 100
rlo_270 lo_270 0 100
rhold vdd lo_hold 100
xbed src lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd 0 testbed

* klu, because the extracted core's coupling capacitors leave the default
* solver factorising for most of the run
.option klu

.save v(vdd) v(xbed.xfe.xback.lo_bias) v(xbed.xfe.xback.lo_level) v(xbed.xfe.xback.rf_rest)
+ v(xbed.xfe.xback.sw_0) v(xbed.xfe.xback.sw_90) v(xbed.xfe.xback.sw_180) v(xbed.xfe.xback.sw_270)

.control
set filetype=binary
let stop = tramp + record
tran 2n $&stop uic
let lo_bias = v(xbed.xfe.xback.lo_bias)
let lo_level = v(xbed.xfe.xback.lo_level)
let rf_rest = v(xbed.xfe.xback.rf_rest)
let gate_0 = v(xbed.xfe.xback.sw_0)
let gate_90 = v(xbed.xfe.xback.sw_90)
let gate_180 = v(xbed.xfe.xback.sw_180)
let gate_270 = v(xbed.xfe.xback.sw_270)
write power_up.raw v(vdd) lo_bias lo_level rf_rest gate_0 gate_90 gate_180 gate_270
.endc
.end
