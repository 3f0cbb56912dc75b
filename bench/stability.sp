tia stability, differential and common-mode loop gain with the lo held in each phase
.include spice/coil.spice
.include spice/mixer.spice
.include spice/ota.spice
.include spice/tia.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param phase=0

vsupply vdd 0 {vdd}

* antenna port, then the lna with its coils as in the front end
rport rf_in 0 50
xpad rf_in 0 cparasitic c=80f
xinput rf_in rf ibias_lna vdd 0 frontend_input

xbias ibias_lna ibias_i ibias_q ibleed_i ibleed_q vcm_out lo_bias lo_level lo_hold rf_rest vdd 0 bias

* held lo, one phase high, the chains on hold
vhold_0 hold_0 0 {phase == 0 ? vdd : 0}
vhold_90 hold_90 0 {phase == 1 ? vdd : 0}
vhold_180 hold_180 0 {phase == 2 ? vdd : 0}
vhold_270 hold_270 0 {phase == 3 ? vdd : 0}
rhold_0 hold_0 lo_0 100
rhold_90 hold_90 lo_90 100
rhold_180 hold_180 lo_180 100
rhold_270 hold_270 lo_270 100
vhold_chains hold_chains 0 {vdd}
rhold_chains hold_chains lo_hold 100
xbuffer_0 lo_0 sw_0 lo_bias lo_level lo_hold vdd 0 lo_buffer
xbuffer_90 lo_90 sw_90 lo_bias lo_level lo_hold vdd 0 lo_buffer
xbuffer_180 lo_180 sw_180 lo_bias lo_level lo_hold vdd 0 lo_buffer
xbuffer_270 lo_270 sw_270 lo_bias lo_level lo_hold vdd 0 lo_buffer

* core from its parts, connected as in core
xmixer rf sw_0 sw_90 sw_180 sw_270 bb_0 bb_90 bb_180 bb_270 0 mixer
xamp_i gate_180 gate_0 if_i_p if_i_n cmfb_gate_i ibias_i tail_i vdd 0 ota_amp
xcmfb_i if_i_p if_i_n vcm_out cmfb_i ibleed_i tail_i vdd 0 ota_cmfb
xfeedback_i bb_0 bb_180 if_i_p if_i_n ibleed_i tail_i 0 tia_feedback
xamp_q gate_270 gate_90 if_q_p if_q_n cmfb_gate_q ibias_q tail_q vdd 0 ota_amp
xcmfb_q if_q_p if_q_n vcm_out cmfb_q ibleed_q tail_q vdd 0 ota_cmfb
xfeedback_q bb_90 bb_270 if_q_p if_q_n ibleed_q tail_q 0 tia_feedback
xw_rf rf 0 cparasitic c=30f
xrf_rest rf rf_rest 0 rppd w=0.5u l=380u
xw_lo0 sw_0 0 cparasitic c=10f
xw_lo90 sw_90 0 cparasitic c=10f
xw_lo180 sw_180 0 cparasitic c=10f
xw_lo270 sw_270 0 cparasitic c=10f
xw_bb0 bb_0 0 cparasitic c=15f
xw_bb90 bb_90 0 cparasitic c=15f
xw_bb180 bb_180 0 cparasitic c=15f
xw_bb270 bb_270 0 cparasitic c=15f

* differential breaks at the ota inputs, closed until a run opens one: the
* inductor keeps the dc path and the capacitor injects from its source
lbreak_0 bb_0 gate_0 1e-12
lbreak_180 bb_180 gate_180 1e-12
lbreak_90 bb_90 gate_90 1e-12
lbreak_270 bb_270 gate_270 1e-12
cinject_0 gate_0 inject_0 1e-18
cinject_180 gate_180 inject_180 1e-18
cinject_90 gate_90 inject_90 1e-18
cinject_270 gate_270 inject_270 1e-18
vinject_0 inject_0 0 dc 0 ac 0
vinject_180 inject_180 0 dc 0 ac 0
vinject_90 inject_90 0 dc 0 ac 0
vinject_270 inject_270 0 dc 0 ac 0

* common-mode probes at the cmfb gate node. a plain break there leaves the cmfb diode
* without the gate load of the output sources and reads about 25 degrees high, so the
* loop gain comes from one voltage and one current injection (tian's method)
vprobe_i cmfb_gate_i cmfb_i dc 0 ac 0
vprobe_q cmfb_gate_q cmfb_q dc 0 ac 0
iprobe_i 0 cmfb_gate_i dc 0 ac 0
iprobe_q 0 cmfb_gate_q dc 0 ac 0

* if loads
xload_ip if_i_p vcm_filter 0 if_load
xload_in if_i_n vcm_filter 0 if_load
xload_qp if_q_p vcm_filter 0 if_load
xload_qn if_q_n vcm_filter 0 if_load
xfilter_cm vcm_filter vdd 0 filter_cm

* bias replica loop, a separate copy of the bias's parts with a probe at the
* driver gate. the loop stays closed at dc, so the transient operating point,
* which the slow corners need, also holds it: an inductor break never charged
* there and left the copy's driver off at ss with low-resistance passives
xreplica_reference replica_pgate replica_pcas replica_ngate replica_ncas vdd 0 bias_reference
xreplica_divider replica_vcm replica_ref vdd 0 bias_divider
xreplica_amp replica_ref replica_sense replica_out replica_pgate vdd 0 bias_replica_amp
xreplica_bleed replica_gate replica_sense replica_pcas replica_bleed_i replica_bleed_q replica_pb vdd 0 bias_bleed
vreplica_probe replica_gate replica_out dc 0 ac 0
ireplica_probe 0 replica_gate dc 0 ac 0
xreplica_sink_i replica_bleed_i replica_bleed_i 0 0 sg13_lv_nmos w=10u l=1u ng=2
xreplica_sink_q replica_bleed_q replica_bleed_q 0 0 sg13_lv_nmos w=10u l=1u ng=2

* every other gate on pb, as in the bias. without the lo bias generator's
* and the held level's mirrors the copy read about 4 degrees high
xreplica_lo replica_lo_bias replica_lo_bias replica_rf_rest replica_pcas replica_pb xbias.nref vdd 0 bias_lo
xreplica_low replica_lo_level replica_lo_bias replica_pb lo_hold vdd 0 bias_low

* lo bias loop, a copy of the bias's lo bias generator fed from the bias's own
* references, with a probe between its output and the foot of its shift
* string. it drives four chains of its own, on hold with the lo held as the
* others are, or released with their gates resting at the bias
xlo_copy lo_copy_out lo_copy_sense lo_copy_source xbias.pcas xbias.pb xbias.nref vdd 0 bias_lo
vlo_probe lo_copy_sense lo_copy_out dc 0 ac 0
ilo_probe 0 lo_copy_sense dc 0 ac 0
vlo_copy_hold lo_copy_hold 0 {vdd}
rlo_copy_hold lo_copy_hold lo_copy_hold_in 100
xlo_copy_low lo_copy_level lo_copy_out xbias.pb lo_copy_hold_in vdd 0 bias_low
xlo_copy_0 lo_0 lo_copy_sw_0 lo_copy_out lo_copy_level lo_copy_hold_in vdd 0 lo_buffer
xlo_copy_90 lo_90 lo_copy_sw_90 lo_copy_out lo_copy_level lo_copy_hold_in vdd 0 lo_buffer
xlo_copy_180 lo_180 lo_copy_sw_180 lo_copy_out lo_copy_level lo_copy_hold_in vdd 0 lo_buffer
xlo_copy_270 lo_270 lo_copy_sw_270 lo_copy_out lo_copy_level lo_copy_hold_in vdd 0 lo_buffer
xlo_copy_mixer lo_copy_rf lo_copy_sw_0 lo_copy_sw_90 lo_copy_sw_180 lo_copy_sw_270
+ lo_copy_rf lo_copy_rf lo_copy_rf lo_copy_rf 0 mixer
rlo_copy_rf lo_copy_rf rf_rest 1k
xw_lo_copy0 lo_copy_sw_0 0 cparasitic c=23f
xw_lo_copy90 lo_copy_sw_90 0 cparasitic c=23f
xw_lo_copy180 lo_copy_sw_180 0 cparasitic c=23f
xw_lo_copy270 lo_copy_sw_270 0 cparasitic c=23f

* the copy's beta multiplier starts away from its zero-current state, which
* the transient operating point at ss_cold otherwise keeps
.nodeset v(replica_pgate)={0.43*vdd} v(replica_ngate)={0.60*vdd} v(replica_pcas)={0.19*vdd}
+ v(replica_ncas)={0.62*vdd} v(xreplica_reference.core_cas)={0.77*vdd}

* starting values for newton, from the operating point at ss_cold as
* fractions of vdd. without them newton, gmin and source stepping all failed
* there with phase 90 or 180 held: the beta multiplier's pgate swung between
* -15 and 1.7 V, and the held chains, the bias loops and the ota tails each
* kept newton from converging when the others were set
.nodeset v(xbias.pgate)={0.43*vdd} v(xbias.ngate)={0.60*vdd} v(xbias.pcas)={0.19*vdd}
+ v(xbias.ncas)={0.62*vdd} v(xbias.gate)={0.41*vdd} v(xbias.pb)={0.42*vdd} v(xbias.sense)={0.22*vdd}
+ v(xbias.xamp.ma)={0.40*vdd} v(xbias.xamp.st)={0.73*vdd} v(xbias.nref)={0.47*vdd}
+ v(ibias_lna)={0.78*vdd} v(ibias_i)={0.43*vdd} v(ibias_q)={0.43*vdd}
+ v(ibleed_i)={0.51*vdd} v(ibleed_q)={0.51*vdd} v(tail_i)={0.71*vdd} v(tail_q)={0.71*vdd}
+ v(cmfb_gate_i)={0.39*vdd} v(cmfb_gate_q)={0.39*vdd} v(cmfb_i)={0.39*vdd} v(cmfb_q)={0.39*vdd}
+ v(replica_gate)={0.41*vdd} v(replica_out)={0.41*vdd} v(replica_pb)={0.42*vdd}
+ v(replica_ref)={0.22*vdd} v(replica_sense)={0.22*vdd} v(replica_vcm)={0.50*vdd}
.nodeset v(lo_bias)={0.52*vdd} v(xbias.xlo.shifted)={0.76*vdd} v(xbias.xlo.replica)={0.76*vdd}
+ v(xbias.xlo.left)={0.42*vdd} v(xbias.xlo.right)={0.41*vdd} v(xbias.xlo.tail)={0.36*vdd}
+ v(xbias.xlo.turn)={0.48*vdd} v(lo_copy_out)={0.52*vdd} v(xlo_copy.shifted)={0.76*vdd}
+ v(xlo_copy.replica)={0.76*vdd} v(xlo_copy.left)={0.42*vdd} v(xlo_copy.right)={0.41*vdd}
+ v(xlo_copy.tail)={0.36*vdd} v(xlo_copy.turn)={0.48*vdd}
+ v(replica_lo_bias)={0.52*vdd} v(xreplica_lo.shifted)={0.76*vdd} v(xreplica_lo.replica)={0.76*vdd}
+ v(xreplica_lo.left)={0.42*vdd} v(xreplica_lo.right)={0.41*vdd} v(xreplica_lo.tail)={0.36*vdd}
+ v(xreplica_lo.turn)={0.48*vdd} v(replica_rf_rest)={0.28*vdd}

* held chains at their logic levels
.nodeset v(xbuffer_0.n1)={phase == 0 ? 0 : vdd} v(xbuffer_0.n2)={phase == 0 ? vdd : 0}
+ v(xbuffer_0.n3)={phase == 0 ? 0 : vdd} v(xbuffer_0.drive)={phase == 0 ? vdd : 0} v(xbuffer_0.hold_b)=0
.nodeset v(xlo_copy_0.n1)={phase == 0 ? 0 : vdd} v(xlo_copy_0.n2)={phase == 0 ? vdd : 0}
+ v(xlo_copy_0.n3)={phase == 0 ? 0 : vdd} v(xlo_copy_0.drive)={phase == 0 ? vdd : 0} v(xlo_copy_0.hold_b)=0
.nodeset v(xbuffer_90.n1)={phase == 1 ? 0 : vdd} v(xbuffer_90.n2)={phase == 1 ? vdd : 0}
+ v(xbuffer_90.n3)={phase == 1 ? 0 : vdd} v(xbuffer_90.drive)={phase == 1 ? vdd : 0} v(xbuffer_90.hold_b)=0
.nodeset v(xlo_copy_90.n1)={phase == 1 ? 0 : vdd} v(xlo_copy_90.n2)={phase == 1 ? vdd : 0}
+ v(xlo_copy_90.n3)={phase == 1 ? 0 : vdd} v(xlo_copy_90.drive)={phase == 1 ? vdd : 0} v(xlo_copy_90.hold_b)=0
.nodeset v(xbuffer_180.n1)={phase == 2 ? 0 : vdd} v(xbuffer_180.n2)={phase == 2 ? vdd : 0}
+ v(xbuffer_180.n3)={phase == 2 ? 0 : vdd} v(xbuffer_180.drive)={phase == 2 ? vdd : 0} v(xbuffer_180.hold_b)=0
.nodeset v(xlo_copy_180.n1)={phase == 2 ? 0 : vdd} v(xlo_copy_180.n2)={phase == 2 ? vdd : 0}
+ v(xlo_copy_180.n3)={phase == 2 ? 0 : vdd} v(xlo_copy_180.drive)={phase == 2 ? vdd : 0} v(xlo_copy_180.hold_b)=0
.nodeset v(xbuffer_270.n1)={phase == 3 ? 0 : vdd} v(xbuffer_270.n2)={phase == 3 ? vdd : 0}
+ v(xbuffer_270.n3)={phase == 3 ? 0 : vdd} v(xbuffer_270.drive)={phase == 3 ? vdd : 0} v(xbuffer_270.hold_b)=0
.nodeset v(xlo_copy_270.n1)={phase == 3 ? 0 : vdd} v(xlo_copy_270.n2)={phase == 3 ? vdd : 0}
+ v(xlo_copy_270.n3)={phase == 3 ? 0 : vdd} v(xlo_copy_270.drive)={phase == 3 ? vdd : 0} v(xlo_copy_270.hold_b)=0

.nodeset v(sw_0)={phase == 0 ? vdd : 0} v(sw_90)={phase == 1 ? vdd : 0}
+ v(sw_180)={phase == 2 ? vdd : 0} v(sw_270)={phase == 3 ? vdd : 0}
+ v(rf)={0.28*vdd} v(bb_0)={0.28*vdd} v(bb_90)={0.28*vdd} v(bb_180)={0.28*vdd} v(bb_270)={0.28*vdd}
+ v(if_i_p)={vdd/2} v(if_i_n)={vdd/2} v(if_q_p)={vdd/2} v(if_q_n)={vdd/2} v(vcm_out)={vdd/2}

.save v(bb_0) v(bb_90) v(bb_180) v(bb_270) v(gate_0) v(gate_90) v(gate_180) v(gate_270)
+ v(cmfb_i) v(cmfb_q) v(cmfb_gate_i) v(cmfb_gate_q) i(vprobe_i) i(vprobe_q)
+ v(replica_out) v(replica_gate) i(vreplica_probe) v(lo_copy_out) v(lo_copy_sense) i(vlo_probe)

.control
set filetype=binary

set appendwrite
shell rm -f stability.raw
let pm_worst = 1e3
let cm_pm_worst = 1e3
let bias_pm = -1e3
let lo_pm_worst = 1e3
let failures = 0

foreach held 0 1 2 3
  alterparam phase = $held
  reset

  * newton from the node sets first. the transient of 10 us in 100 ns steps
  * stays as the last resort, and reset restores the defaults, so this
  * follows each one
  optran 1 1 1 100n 10u 0

  foreach side 0 1
    if $side = 0
      set name = i
      set pos = 0
      set neg = 180
    else
      set name = q
      set pos = 90
      set neg = 270
    end

    * differential loop, injected antisymmetrically at the two ota inputs
    alter lbreak_{$pos} 1e3
    alter lbreak_{$neg} 1e3
    alter cinject_{$pos} 1
    alter cinject_{$neg} 1
    alter @vinject_{$pos}[acmag] 0.5
    alter @vinject_{$neg}[acmag] 0.5
    alter @vinject_{$neg}[acphase] 180
    ac dec 20 1k 1g
    let loop_gain = -(v(bb_{$pos}) - v(bb_{$neg}))/(v(gate_{$pos}) - v(gate_{$neg}))
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    let crossing = -1
    let margin = -1e3
    meas ac crossing when loop_db=0 fall=1 > /dev/null
    meas ac margin find loop_deg when loop_db=0 fall=1 > /dev/null
    if crossing > 0 & margin > -1e3
      let margin = margin + 180
      echo "differential $name held $held: crossing $&crossing Hz margin $&margin deg"
      if margin < pm_worst
        let pm_worst = margin
      end
    else
      let failures = failures + 1
    end
    let dm_{$name}_held{$held} = loop_gain
    write stability.raw dm_{$name}_held{$held}
    alter lbreak_{$pos} 1e-12
    alter lbreak_{$neg} 1e-12
    alter cinject_{$pos} 1e-18
    alter cinject_{$neg} 1e-18
    alter @vinject_{$pos}[acmag] 0
    alter @vinject_{$neg}[acmag] 0

    * common-mode loop, voltage then current injection at the cmfb gate
    alter @vprobe_{$name}[acmag] 1
    ac dec 20 1k 1g
    let voltage_ratio = -v(cmfb_{$name})/v(cmfb_gate_{$name})
    set voltage_plot = $curplot
    alter @vprobe_{$name}[acmag] 0
    alter @iprobe_{$name}[acmag] 1
    ac dec 20 1k 1g
    let current_ratio = i(vprobe_{$name})/(1 - i(vprobe_{$name}))
    let voltage_ratio = {$voltage_plot}.voltage_ratio
    alter @iprobe_{$name}[acmag] 0
    let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    let crossing = -1
    let margin = -1e3
    meas ac crossing when loop_db=0 fall=1 > /dev/null
    meas ac margin find loop_deg when loop_db=0 fall=1 > /dev/null
    if crossing > 0 & margin > -1e3
      let margin = margin + 180
      echo "common mode $name held $held: crossing $&crossing Hz margin $&margin deg"
      if margin < cm_pm_worst
        let cm_pm_worst = margin
      end
    else
      let failures = failures + 1
    end
    let cm_{$name}_held{$held} = loop_gain
    write stability.raw cm_{$name}_held{$held}
  end
end

* bias replica loop, with the lo held in phase 0
alterparam phase = 0
reset
optran 1 1 1 100n 10u 0
alter @vreplica_probe[acmag] 1
ac dec 25 10 10g
let voltage_ratio = -v(replica_out)/v(replica_gate)
set voltage_plot = $curplot
alter @vreplica_probe[acmag] 0
alter @ireplica_probe[acmag] 1
ac dec 25 10 10g
let current_ratio = i(vreplica_probe)/(1 - i(vreplica_probe))
let voltage_ratio = {$voltage_plot}.voltage_ratio
alter @ireplica_probe[acmag] 0
let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
let crossing = -1
let margin = -1e3
meas ac crossing when loop_db=0 fall=1 > /dev/null
meas ac margin find loop_deg when loop_db=0 fall=1 > /dev/null
if crossing > 0 & margin > -1e3
  let bias_pm = margin + 180
  echo "bias replica: crossing $&crossing Hz margin $&bias_pm deg"
else
  let failures = failures + 1
end
let bias_replica = loop_gain
write stability.raw bias_replica

* lo bias loop, with the copy's chains on hold, then released
foreach released 0 1
  if $released = 1
    alter vlo_copy_hold dc = 0
  end
  alter @vlo_probe[acmag] 1
  ac dec 25 10 10g
  let voltage_ratio = -v(lo_copy_out)/v(lo_copy_sense)
  set voltage_plot = $curplot
  alter @vlo_probe[acmag] 0
  alter @ilo_probe[acmag] 1
  ac dec 25 10 10g
  let current_ratio = i(vlo_probe)/(1 - i(vlo_probe))
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  alter @ilo_probe[acmag] 0
  let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  let crossing = -1
  let margin = -1e3
  meas ac crossing when loop_db=0 fall=1 > /dev/null
  meas ac margin find loop_deg when loop_db=0 fall=1 > /dev/null
  if crossing > 0 & margin > -1e3
    let margin = margin + 180
    echo "lo bias released $released: crossing $&crossing Hz margin $&margin deg"
    if margin < lo_pm_worst
      let lo_pm_worst = margin
    end
  else
    let failures = failures + 1
  end
  let lo_bias_released{$released} = loop_gain
  write stability.raw lo_bias_released{$released}
end

if failures = 0
  echo "bias_phase_margin_deg = $&bias_pm"
  echo "lo_bias_phase_margin_deg = $&lo_pm_worst"
  echo "phase_margin_deg = $&pm_worst"
  echo "cm_phase_margin_deg = $&cm_pm_worst"
else
  echo "stability: $&failures loop gain measurements failed, no figure"
end
.endc
.end
