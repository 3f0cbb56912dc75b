IMPAQ TIA step response with the bias, source impedance and IF load
.include spice/ota.spice
.include spice/tia.spice
.include bench/fixtures.spice

.param istep=25u tstep=200n

vsupply vdd 0 {vdd}
xbias lna_bias ibias_i ibias_q ibleed_i ibleed_q vcm_out lo_bias lo_level lo_hold rf_rest vdd 0 bias
rhold lo_hold vdd 100
rlna vdd lna_bias 1k

* running-lo source impedance, 450 ohm per side to the floating rf node
xsource_p in_p rf 0 rppd w=4u l=6.65u
xsource_n in_n rf 0 rppd w=4u l=6.65u
xrf rf 0 cap_cmim w=5u l=5u
iin in_n in_p pwl(0 0 {tstep} 0 {tstep+1p} {istep}) ac 1

* both tias on one ammeter, the q tia loading the bias as in the core
vtia vdd vdd_tia 0
xtia in_p in_n out_p out_n vcm_out ibias_i ibleed_i vdd_tia 0 tia
xtia_q in_q_p in_q_n out_q_p out_q_n vcm_out ibias_q ibleed_q vdd_tia 0 tia

xcm vcm_filter vdd 0 filter_cm
xload_p out_p vcm_filter 0 if_load
xload_n out_n vcm_filter 0 if_load
xload_qp out_q_p vcm_filter 0 if_load
xload_qn out_q_n vcm_filter 0 if_load

.save v(in_p) v(in_n) v(out_p) v(out_n) i(vtia)

.control
op
let vcm_in = (v(in_p) + v(in_n))/2
let vcm_tia_out = (v(out_p) + v(out_n))/2
let tia_supply_ma = 1e3*i(vtia)/2
echo "vcm_in = $&vcm_in"
echo "vcm_tia_out = $&vcm_tia_out"
echo "tia_supply_ma = $&tia_supply_ma"

* closed-loop pole, where the transimpedance falls 3 dB below its 100 kHz value
ac dec 50 100k 1g
let transimpedance = db(v(out_p) - v(out_n))
meas ac low find transimpedance at=100k > /dev/null
let corner_level = low - 3
meas ac pole when transimpedance=$&corner_level fall=1 > /dev/null
let pole_mhz = pole/1e6
echo "pole_mhz = $&pole_mhz"

* zero-IF window of 64 lo periods ending 90 ns after the step, and the
* residue 300 ns after it
tran 0.2n 2.2u
let out = v(out_p) - v(out_n)
let window = 64/2.44e9
let window_end = 200n + 90n
let window_middle = window_end - window/2
let window_start = window_end - window
let late = 200n + 300n
meas tran before avg out from=150n to=199n > /dev/null
meas tran after avg out from=2.1u to=2.2u > /dev/null
meas tran first_half avg out from=$&window_start to=$&window_middle > /dev/null
meas tran second_half avg out from=$&window_middle to=$&window_end > /dev/null
meas tran at_late find out at=$&late > /dev/null
let step = after - before
let drift_pct = 100*abs(second_half - first_half)/abs(step)
let tail_pct = 100*abs(at_late - after)/abs(step)
echo "drift_pct = $&drift_pct"
echo "tail_pct = $&tail_pct"
.endc
.end
