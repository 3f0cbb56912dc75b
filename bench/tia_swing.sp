IMPAQ TIA compression, 2 MHz differential current with the source impedance and IF load
.include spice/ota.spice
.include spice/tia.spice
.include bench/fixtures.spice

.param f_if=2e6 iamp=20u

vsupply vdd 0 {vdd}
xbias lna_bias ibias_i ibias_q ibleed_i ibleed_q vcm_out lo_bias lo_level lo_hold rf_rest vdd 0 bias
rhold lo_hold vdd 100
rlna vdd lna_bias 1k

* running-lo source impedance, 450 ohm per side to the floating rf node
xsource_p in_p rf 0 rppd w=4u l=6.65u
xsource_n in_n rf 0 rppd w=4u l=6.65u
xrf rf 0 cap_cmim w=5u l=5u
iin in_n in_p sin(0 {iamp} {f_if})

xtia in_p in_n out_p out_n vcm_out ibias_i ibleed_i vdd 0 tia
xtia_q in_q_p in_q_n out_q_p out_q_n vcm_out ibias_q ibleed_q vdd 0 tia

xcm vcm_filter vdd 0 filter_cm
xload_p out_p vcm_filter 0 if_load
xload_n out_n vcm_filter 0 if_load
xload_qp out_q_p vcm_filter 0 if_load
xload_qn out_q_n vcm_filter 0 if_load

.save v(out_p) v(out_n)

.control
let period = 1/2e6
let small = 0

* fundamental over the last of three periods, each amplitude from its own start
foreach amplitude 20u 100u 160u 220u 280u 340u 400u
  alterparam iamp = $amplitude
  reset
  tran 0.5n 1.5u
  let out = v(out_p) - v(out_n)
  let out_cos = out*cos(2*pi*2e6*time)
  let out_sin = out*sin(2*pi*2e6*time)
  meas tran part_cos integ out_cos from=1u to=1.5u > /dev/null
  meas tran part_sin integ out_sin from=1u to=1.5u > /dev/null
  let swing_v = 2/period*sqrt(part_cos^2 + part_sin^2)
  let transimpedance_db = db(swing_v/$amplitude)
  if small = 0
    let small = transimpedance_db
  end
  let compression_db = small - transimpedance_db
  echo "input $amplitude A peak: output $&swing_v V peak differential, $&transimpedance_db dB ohm, compression $&compression_db dB"
end
echo "transimpedance_db = $&small"
echo "swing_v = $&swing_v"
echo "compression_db = $&compression_db"
.endc
.end
