IMPAQ cascade noise figure, estimate with the switches held in each LO phase
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 f_if=2e6 running_impedance=450 settle=10n
.csparam f_lo={f_lo} f_if={f_if} supply={vdd} settle={settle}

vsupply vdd 0 {vdd}

* held phases, each behind 100 ohm
vhold_0 hold_0 0 {vdd}
vhold_90 hold_90 0 0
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

* 50 ohm source at 290 K and the pad
vrf src 0 dc 0 ac 1
rsource src rf_in 50 temp=16.85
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

.control
set filetype=binary

* at ss_cold the operating point with phase 90 held needs ngspice's
* transient fallback, whose default of a short ramp left the lna's bias
* unsettled and gave 6 % more transconductance than with phase 0 held. 10 us
* in 100 ns steps, as the loop-gain bench takes
optran 0 0 1 100n 10u 0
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
foreach phase 0 90 180 270
  alter rlo_$phase 100
  alter rphase_$phase 1e12
end
alter rhold_chains 100
alter rrelease 1e12
let mixer = 2 / pi * sin(pi * pulse)
echo "pulse width $&pulse of the LO period, mixer factor $&mixer"

* phase 0 feeds I, phase 90 feeds Q
let channel = 0
while channel < 2
  if channel = 1
    alter vhold_0 dc = 0
    alter vhold_90 dc = $&supply
  end

  * LNA noise factor at the RF node
  noise v(rf) vrf lin 1 $&f_lo $&f_lo
  set analysis = $curplot
  setplot $results
  let lna_factor = {$analysis}.inoise_spectrum^2 / (4 * boltzmann * 290 * 50)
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
