IMPAQ bias start-up with its loads
.include spice/coil.spice
.include spice/ota.spice
.include spice/tia.spice
.include spice/mixer.spice
.include bench/fixtures.spice

.param tramp=100n vstart=0 vhold=0
vsup vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})

xbias lna_bias ota_i ota_q bleed_i bleed_q vcm_out lo_bias lo_level lo_hold rf_rest vdd 0 bias

* ammeters, each positive in the direction of its output
vlna lna_bias lna_ibias 0
vota_i tia_i_ibias ota_i 0
vota_q tia_q_ibias ota_q 0
vbleed_i bleed_i tia_i_ibleed 0
vbleed_q bleed_q tia_q_ibleed 0

* lna with its coils, the rf node returned to rf_rest as in the front end
xls source 0 coil l=0.85n
xld vdd drain coil l=8n
xlna gate source drain rf lna_ibias vdd 0 lna
xrf_rest rf rf_rest 0 rppd w=0.5u l=380u

* the four lo chains with the lo stopped low and hold released, so their
* gates rest at lo_bias, each into one switch of a mixer at ground
rlo lo_in 0 100
rhold lo_hold 0 100
xlo_0 lo_in sw_0 lo_bias lo_level lo_hold vdd 0 lo_buffer
xlo_90 lo_in sw_90 lo_bias lo_level lo_hold vdd 0 lo_buffer
xlo_180 lo_in sw_180 lo_bias lo_level lo_hold vdd 0 lo_buffer
xlo_270 lo_in sw_270 lo_bias lo_level lo_hold vdd 0 lo_buffer
xmixer 0 sw_0 sw_90 sw_180 sw_270 0 0 0 0 0 mixer

* both tias with their filter loads
xtia_i in_i_p in_i_n if_i_p if_i_n vcm_out tia_i_ibias tia_i_ibleed vdd 0 tia
xtia_q in_q_p in_q_n if_q_p if_q_n vcm_out tia_q_ibias tia_q_ibleed vdd 0 tia
xcm filter_vcm vdd 0 filter_cm
xload_ip if_i_p filter_vcm 0 if_load
xload_in if_i_n filter_vcm 0 if_load
xload_qp if_q_p filter_vcm 0 if_load
xload_qn if_q_n filter_vcm 0 if_load

* zero-current state with vstart=1: pmos gates at vdd, nmos gates at 0, every other node at 0 under uic
.ic v(xbias.pgate)={vstart*vdd} v(xbias.pcas)={vstart*vdd} v(xbias.pb)={vstart*vdd}
.ic v(xbias.ngate)=0 v(xbias.ncas)=0 v(xbias.nref)=0 v(xbias.gate)=0

* tia outputs at vdd with vhold=1
* the plates of the load and feedback capacitors behind their series resistors are set as well,
* because uic would leave them at 0 and pull the outputs down at once
.ic v(if_i_p)={vhold*vdd} v(if_i_n)={vhold*vdd} v(if_q_p)={vhold*vdd} v(if_q_n)={vhold*vdd}
.ic v(xload_ip.xc.1)={vhold*vdd} v(xload_in.xc.1)={vhold*vdd} v(xload_qp.xc.1)={vhold*vdd} v(xload_qn.xc.1)={vhold*vdd}
.ic v(xtia_i.xfeedback.xcf_p.1)={vhold*vdd} v(xtia_i.xfeedback.xcf_n.1)={vhold*vdd}
.ic v(xtia_q.xfeedback.xcf_p.1)={vhold*vdd} v(xtia_q.xfeedback.xcf_n.1)={vhold*vdd}

.save v(vdd) i(vlna) i(vota_i) i(vota_q) i(vbleed_i) i(vbleed_q) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(lo_bias)

.control
set filetype=binary

* 100 ns ramp, ends at 100 ns
tran 2n 10.1u uic
let cm_i = (v(if_i_p) + v(if_i_n))/2
let cm_q = (v(if_q_p) + v(if_q_n))/2
write startup_fast.raw v(vdd) i(vlna) i(vota_i) i(vota_q) i(vbleed_i) i(vbleed_q) v(lo_bias) cm_i cm_q

* 100 us ramp, ends at 100 us
alterparam tramp=100u
reset
tran 20n 110u uic
let cm_i = (v(if_i_p) + v(if_i_n))/2
let cm_q = (v(if_q_p) + v(if_q_n))/2
write startup_slow.raw v(vdd) i(vlna) i(vota_i) i(vota_q) i(vbleed_i) i(vbleed_q) v(lo_bias) cm_i cm_q

* full vdd from 0 s with the bias core held off
alterparam tramp=1n
alterparam vstart=1
reset
tran 2n 10u uic
let cm_i = (v(if_i_p) + v(if_i_n))/2
let cm_q = (v(if_q_p) + v(if_q_n))/2
write startup_zero.raw v(vdd) i(vlna) i(vota_i) i(vota_q) i(vbleed_i) i(vbleed_q) v(lo_bias) cm_i cm_q

* as the zero state, with all four tia outputs at vdd
alterparam vhold=1
reset
tran 2n 10u uic
let cm_i = (v(if_i_p) + v(if_i_n))/2
let cm_q = (v(if_q_p) + v(if_q_n))/2
write startup_tia.raw v(vdd) i(vlna) i(vota_i) i(vota_q) i(vbleed_i) i(vbleed_q) v(lo_bias) cm_i cm_q
.endc

.end
