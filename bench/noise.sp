IMPAQ cascade noise figure, estimate with the switches held in each LO phase
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 f_if=2e6 running_impedance=450 settle=10n
.csparam f_lo={f_lo} f_if={f_if} settle={settle}

* the held phase, 0 for phase 0 and 1 for phase 90, and -1 with every phase
* low as the running phases start
.param phase=0

vsupply vdd 0 {vdd}

* held phases, each behind 100 ohm
vhold_0 hold_0 0 {phase == 0 ? vdd : 0}
vhold_90 hold_90 0 {phase == 1 ? vdd : 0}
vhold_180 hold_180 0 0
vhold_270 hold_270 0 0
rlo_0 hold_0 lo_0 100
rlo_90 hold_90 lo_90 100
rlo_180 hold_180 lo_180 100
rlo_270 hold_270 lo_270 100
vhold_chains hold_chains 0 {vdd}
rhold_chains hold_chains lo_hold 100

* running phases, connected only for the short transient that gives the
* pulse width of the mixer factor
xphases phase_0 phase_90 phase_180 phase_270 0 lo_phases f_lo={f_lo} vhi={vdd}
rphase_0 phase_0 lo_0 1e12
rphase_90 phase_90 lo_90 1e12
rphase_180 phase_180 lo_180 1e12
rphase_270 phase_270 lo_270 1e12
xrelease release 0 lo_release vhi={vdd}
rrelease release lo_hold 1e12

* noiseless 50 ohm source, whose noise at 290 K the factor adds, and the pad
vrf src 0 dc 0 ac 1
rsource src rf_in 50 noisy=0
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

* the source impedance that each TIA input sees with the LO running, AC only
* and noiseless, so that the held bench gives the running OTA noise gain
rrun_0 xback.xcore.bb_0 run_0 {running_impedance} noisy=0
rrun_90 xback.xcore.bb_90 run_90 {running_impedance} noisy=0
rrun_180 xback.xcore.bb_180 run_180 {running_impedance} noisy=0
rrun_270 xback.xcore.bb_270 run_270 {running_impedance} noisy=0
crun_0 run_0 0 1
crun_90 run_90 0 1
crun_180 run_180 0 1
crun_270 run_270 0 1

* differential test current for the transimpedance, off except in its own run
itest_0 0 xback.xcore.bb_0 dc 0 ac 0
itest_180 xback.xcore.bb_180 0 dc 0 ac 0
itest_90 0 xback.xcore.bb_90 dc 0 ac 0
itest_270 xback.xcore.bb_270 0 dc 0 ac 0

* starting values for newton, from the operating point at ss_cold as fractions
* of vdd. plain newton, gmin and source stepping failed there with phase 90
* held, and the transient fallback with phase 0 held gave the lna 6 % more
* transconductance than the converged point
.nodeset v(ibias_lna)={0.78*vdd} v(xback.ibias_i)={0.42*vdd} v(xback.ibias_q)={0.42*vdd}
+ v(xback.ibleed_i)={0.51*vdd} v(xback.ibleed_q)={0.51*vdd} v(xback.lo_bias)={0.52*vdd}
+ v(xback.lo_level)={0.35*vdd} v(xback.vcm_out)={0.50*vdd} v(xback.xbias.pgate)={0.43*vdd}
+ v(xback.xbias.ngate)={0.60*vdd} v(xback.xbias.pcas)={0.19*vdd}
+ v(xback.xbias.ncas)={0.61*vdd} v(xback.xbias.gate)={0.41*vdd} v(xback.xbias.pb)={0.42*vdd}
+ v(xback.xbias.sense)={0.22*vdd} v(xback.xbias.xamp.ma)={0.40*vdd}
+ v(xback.xbias.xamp.st)={0.73*vdd} v(xback.xbias.nref)={0.47*vdd}
+ v(xback.xbias.xref.core_cas)={0.77*vdd} v(xback.xbias.xlo.shifted)={0.75*vdd}
+ v(xback.xbias.xlo.replica)={0.76*vdd} v(xback.xbias.xlo.left)={0.42*vdd}
+ v(xback.xbias.xlo.right)={0.41*vdd} v(xback.xbias.xlo.tail)={0.36*vdd}
+ v(xback.xbias.xlo.turn)={0.48*vdd}
.nodeset v(xback.xcore.tail_i)={0.71*vdd} v(xback.xcore.tail_q)={0.71*vdd}
+ v(xback.xcore.first_p_i)={0.39*vdd} v(xback.xcore.first_n_i)={0.39*vdd}
+ v(xback.xcore.first_p_q)={0.39*vdd} v(xback.xcore.first_n_q)={0.39*vdd}
+ v(xback.xcore.load_gate_i)={0.39*vdd} v(xback.xcore.load_gate_q)={0.39*vdd}
+ v(xback.xcore.push_p_i)={0.44*vdd} v(xback.xcore.push_n_i)={0.44*vdd}
+ v(xback.xcore.push_p_q)={0.44*vdd} v(xback.xcore.push_n_q)={0.44*vdd}
+ v(xback.xcore.cmfb_i)={0.39*vdd} v(xback.xcore.cmfb_q)={0.39*vdd}
+ v(xback.xcore.dummy_i)={0.41*vdd} v(xback.xcore.dummy_q)={0.41*vdd}
+ v(xback.xcore.sense_i)={0.49*vdd} v(xback.xcore.sense_q)={0.49*vdd}
+ v(xback.xcore.common_i)={0.15*vdd} v(xback.xcore.common_q)={0.15*vdd}
+ v(xback.xcore.replica_i)={0.15*vdd} v(xback.xcore.replica_q)={0.15*vdd}
+ v(xback.xcore.sink_gate_i)={0.32*vdd} v(xback.xcore.sink_gate_q)={0.32*vdd}
+ v(xback.xcore.ibleed_copy_i)={0.40*vdd} v(xback.xcore.ibleed_copy_q)={0.40*vdd}
+ v(xback.xcore.track_drain_i)={0.24*vdd} v(xback.xcore.track_drain_q)={0.24*vdd}
+ v(xback.xcore.bleed_drain_i)={0.26*vdd} v(xback.xcore.bleed_drain_q)={0.26*vdd}
+ v(rf)={0.27*vdd} v(xback.xcore.bb_0)={0.27*vdd} v(xback.xcore.bb_90)={0.27*vdd}
+ v(xback.xcore.bb_180)={0.27*vdd} v(xback.xcore.bb_270)={0.27*vdd} v(if_i_p)={0.49*vdd}
+ v(if_i_n)={0.49*vdd} v(if_q_p)={0.49*vdd} v(if_q_n)={0.49*vdd}

* held chains at their logic levels, the switch gates at the held level
.nodeset v(xback.xlo_0.n1)={phase == 0 ? 0 : vdd} v(xback.xlo_0.n2)={phase == 0 ? vdd : 0}
+ v(xback.xlo_0.n3)={phase == 0 ? 0 : vdd} v(xback.xlo_0.drive)={phase == 0 ? vdd : 0} v(xback.xlo_0.hold_b)=0
+ v(xback.sw_0)={phase == 0 ? 0.98*vdd : 0.35*vdd} v(xback.xlo_0.rest)={phase == 0 ? 0.98*vdd : 0.35*vdd}
.nodeset v(xback.xlo_90.n1)={phase == 1 ? 0 : vdd} v(xback.xlo_90.n2)={phase == 1 ? vdd : 0}
+ v(xback.xlo_90.n3)={phase == 1 ? 0 : vdd} v(xback.xlo_90.drive)={phase == 1 ? vdd : 0} v(xback.xlo_90.hold_b)=0
+ v(xback.sw_90)={phase == 1 ? 0.98*vdd : 0.35*vdd} v(xback.xlo_90.rest)={phase == 1 ? 0.98*vdd : 0.35*vdd}
.nodeset v(xback.xlo_180.n1)={phase == 2 ? 0 : vdd} v(xback.xlo_180.n2)={phase == 2 ? vdd : 0}
+ v(xback.xlo_180.n3)={phase == 2 ? 0 : vdd} v(xback.xlo_180.drive)={phase == 2 ? vdd : 0} v(xback.xlo_180.hold_b)=0
+ v(xback.sw_180)={phase == 2 ? 0.98*vdd : 0.35*vdd} v(xback.xlo_180.rest)={phase == 2 ? 0.98*vdd : 0.35*vdd}
.nodeset v(xback.xlo_270.n1)={phase == 3 ? 0 : vdd} v(xback.xlo_270.n2)={phase == 3 ? vdd : 0}
+ v(xback.xlo_270.n3)={phase == 3 ? 0 : vdd} v(xback.xlo_270.drive)={phase == 3 ? vdd : 0} v(xback.xlo_270.hold_b)=0
+ v(xback.sw_270)={phase == 3 ? 0.98*vdd : 0.35*vdd} v(xback.xlo_270.rest)={phase == 3 ? 0.98*vdd : 0.35*vdd}

.control
set filetype=binary

* newton from the node sets first, and a transient of 10 us in 100 ns steps
* only as the last resort. reset restores the defaults, so this follows each one
alterparam phase = -1
reset
optran 1 1 1 100n 10u 0
let boltzmann = 1.380649e-23
setplot new
set results = $curplot
let figures = vector(2)

* pulse width at the switch gate, read at the middle of its swing, where the
* switch threshold sits, once the coupled gates have settled after the release
foreach phase 0 90 180 270
  alter rlo_$phase 1e12
  alter rphase_$phase 100
end
alter rhold_chains 1e12
alter rrelease 100
let stop = settle + 6 / f_lo
set stop = $&stop
tran 1p $stop
set chain = $curplot
meas tran gate_low min v(xback.sw_0) from=$&settle to=$stop
meas tran gate_high max v(xback.sw_0) from=$&settle to=$stop
let middle = (gate_low + gate_high) / 2
meas tran pulse_rise when v(xback.sw_0)=$&middle rise=1 td=$&settle
meas tran pulse_fall when v(xback.sw_0)=$&middle fall=1 td=$&pulse_rise
let pulse_width = (pulse_fall - pulse_rise) * f_lo
setplot $results
let pulse = {$chain}.pulse_width
setplot $chain
destroy
setplot $results
alterparam phase = 0
reset
optran 1 1 1 100n 10u 0
let mixer = 2 / pi * sin(pi * pulse)
echo "pulse width $&pulse of the LO period, mixer factor $&mixer"

* phase 0 feeds I, phase 90 feeds Q
let channel = 0
while channel < 2
  if channel = 1
    alterparam phase = 1
    reset
    optran 1 1 1 100n 10u 0
  end

  * LNA noise factor at the RF node
  noise v(rf) vrf lin 1 $&f_lo $&f_lo
  set analysis = $curplot
  setplot $results
  let lna_factor = 1 + {$analysis}.inoise_spectrum^2 / (4 * boltzmann * 290 * 50)
  setplot $analysis
  destroy

  * current into the core per pin volt, the pin being half the source
  ac lin 1 $&f_lo $&f_lo
  set analysis = $curplot
  setplot $results
  let transconductance = abs({$analysis}.vprobe#branch) / 0.5
  setplot $analysis
  destroy

  * transimpedance for a differential baseband current
  alter vrf acmag = 0
  if channel = 0
    alter itest_0 acmag = 1
    alter itest_180 acmag = 1
    ac lin 1 $&f_if $&f_if
    set analysis = $curplot
    setplot $results
    let transimpedance = abs({$analysis}.if_i_p - {$analysis}.if_i_n) / 2
    alter itest_0 acmag = 0
    alter itest_180 acmag = 0
  else
    alter itest_90 acmag = 1
    alter itest_270 acmag = 1
    ac lin 1 $&f_if $&f_if
    set analysis = $curplot
    setplot $results
    let transimpedance = abs({$analysis}.if_q_p - {$analysis}.if_q_n) / 2
    alter itest_90 acmag = 0
    alter itest_270 acmag = 0
  end
  setplot $analysis
  destroy
  alter vrf acmag = 1

  * back-end noise at the IF output
  if channel = 0
    noise v(if_i_p, if_i_n) vrf lin 1 $&f_if $&f_if
  else
    noise v(if_q_p, if_q_n) vrf lin 1 $&f_if $&f_if
  end
  set analysis = $curplot
  setplot $results
  let back_end = {$analysis}.onoise_spectrum^2
  setplot $analysis
  destroy
  setplot $results

  let gain = transconductance * mixer * transimpedance
  let factor = lna_factor + back_end / (gain^2 * boltzmann * 290 * 50)
  let figures[channel] = 10 * log10(factor)
  echo "channel $&channel: lna factor $&lna_factor, gm $&transconductance, zt $&transimpedance, back end $&back_end"
  let channel = channel + 1
end

let cascade = vecmax(figures)
if pulse > 0.2 & pulse < 0.3
  echo "cascade_nf_db = $&cascade"
else
  echo "noise: the chain's pulse is no 25 % LO pulse, no figure"
end
write noise.raw figures
.endc
.end
