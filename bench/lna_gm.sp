IMPAQ LNA transconductance over supply and temperature, LO held in phase 0
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9
.csparam f_lo={f_lo}

vsupply vdd 0 {vdd}

* held lo, phase 0 on and the chains on hold, each input behind 100 ohm
vhigh lo_high 0 {vdd}
rlo_0 lo_high lo_0 100
rlo_90 lo_90 0 100
rlo_180 lo_180 0 100
rlo_270 lo_270 0 100
rhold lo_high lo_hold 100

* 50 ohm source and the pad
vrf src 0 dc 0 ac 1
rsource src rf_in 50
xpad rf_in 0 cap_cmim w=7.3u l=7.3u

* the front end's two halves, with an ammeter between the LNA and the core
xinput rf_in lna_out ibias_lna vdd 0 frontend_input
vprobe lna_out rf 0
xback rf lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n ibias_lna vdd 0 frontend_back
xcm vcm vdd 0 filter_cm
xload_ip if_i_p vcm 0 if_load
xload_in if_i_n vcm 0 if_load
xload_qp if_q_p vcm 0 if_load
xload_qn if_q_n vcm 0 if_load

.control
set filetype=binary
setplot new
set results = $curplot
let transconductance = vector(5)
let lna_current = vector(5)

* nominal, then the four ends of the supply and temperature ranges
set supplies = ( 1.2 1.08 1.08 1.32 1.32 )
set temperatures = ( 27 -40 105 -40 105 )
let point = 0
while point < 5
  let index = point + 1
  alterparam vdd = $supplies[$&index]
  reset
  option temp = $temperatures[$&index]
  op
  set analysis = $curplot
  setplot $results
  let lna_current[point] = {$analysis}.l.xinput.xld.l1#branch
  let m1_drain = {$analysis}.xinput.xlna.mid
  let replica_drain = {$analysis}.xinput.xlna.rep_drain
  setplot $analysis
  destroy

  ac lin 1 $&f_lo $&f_lo
  set analysis = $curplot
  setplot $results
  let transconductance[point] = abs({$analysis}.vprobe#branch) / 0.5
  setplot $analysis
  destroy
  setplot $results
  let gm_ms = 1e3 * transconductance[point]
  let current_ma = 1e3 * lna_current[point]
  echo "point $&index: $supplies[$&index] V $temperatures[$&index] C, gm $&gm_ms mS, lna $&current_ma mA, drain of m1 $&m1_drain V and of the replica $&replica_drain V"
  let point = point + 1
end

let gm_spread = 20 * log10(vecmax(transconductance) / vecmin(transconductance))
let gm_min = 1e3 * vecmin(transconductance)
let gm_max = 1e3 * vecmax(transconductance)
echo "gm_min_ms = $&gm_min"
echo "gm_max_ms = $&gm_max"
echo "gm_spread_db = $&gm_spread"
write lna_gm.raw transconductance
.endc
.end
