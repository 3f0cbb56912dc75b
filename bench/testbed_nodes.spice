* starting values for newton at the bias and the core, from the held
* operating point at ss_cold as fractions of vdd. without them newton failed
* at every corner, and at ss_cold only source stepping or the transient
* fallback found the point
.nodeset v(xbed.xfe.ibias_lna)={0.78*vdd} v(xbed.xfe.xback.ibias_i)={0.42*vdd}
+ v(xbed.xfe.xback.ibias_q)={0.42*vdd} v(xbed.xfe.xback.ibleed_i)={0.51*vdd}
+ v(xbed.xfe.xback.ibleed_q)={0.51*vdd} v(xbed.xfe.xback.lo_bias)={0.52*vdd}
+ v(xbed.xfe.xback.lo_level)={0.25*vdd} v(xbed.xfe.xback.vcm_out)={0.50*vdd}
+ v(xbed.xfe.xback.xbias.pgate)={0.43*vdd} v(xbed.xfe.xback.xbias.ngate)={0.60*vdd}
+ v(xbed.xfe.xback.xbias.pcas)={0.19*vdd} v(xbed.xfe.xback.xbias.ncas)={0.61*vdd}
+ v(xbed.xfe.xback.xbias.gate)={0.41*vdd} v(xbed.xfe.xback.xbias.pb)={0.42*vdd}
+ v(xbed.xfe.xback.xbias.sense)={0.22*vdd} v(xbed.xfe.xback.xbias.xamp.ma)={0.40*vdd}
+ v(xbed.xfe.xback.xbias.xamp.st)={0.73*vdd} v(xbed.xfe.xback.xbias.nref)={0.47*vdd}
+ v(xbed.xfe.xback.xbias.xref.core_cas)={0.77*vdd}
+ v(xbed.xfe.xback.xbias.xlo.shifted)={0.75*vdd}
+ v(xbed.xfe.xback.xbias.xlo.replica)={0.76*vdd} v(xbed.xfe.xback.xbias.xlo.left)={0.42*vdd}
+ v(xbed.xfe.xback.xbias.xlo.right)={0.41*vdd} v(xbed.xfe.xback.xbias.xlo.tail)={0.36*vdd}
+ v(xbed.xfe.xback.xbias.xlo.turn)={0.48*vdd}
.nodeset v(xbed.xfe.xback.xcore.tail_i)={0.71*vdd} v(xbed.xfe.xback.xcore.tail_q)={0.71*vdd}
+ v(xbed.xfe.xback.xcore.first_p_i)={0.39*vdd} v(xbed.xfe.xback.xcore.first_n_i)={0.39*vdd}
+ v(xbed.xfe.xback.xcore.first_p_q)={0.39*vdd} v(xbed.xfe.xback.xcore.first_n_q)={0.39*vdd}
+ v(xbed.xfe.xback.xcore.load_gate_i)={0.39*vdd}
+ v(xbed.xfe.xback.xcore.load_gate_q)={0.39*vdd} v(xbed.xfe.xback.xcore.push_p_i)={0.44*vdd}
+ v(xbed.xfe.xback.xcore.push_n_i)={0.44*vdd} v(xbed.xfe.xback.xcore.push_p_q)={0.44*vdd}
+ v(xbed.xfe.xback.xcore.push_n_q)={0.44*vdd} v(xbed.xfe.xback.xcore.cmfb_i)={0.39*vdd}
+ v(xbed.xfe.xback.xcore.cmfb_q)={0.39*vdd} v(xbed.xfe.xback.xcore.dummy_i)={0.41*vdd}
+ v(xbed.xfe.xback.xcore.dummy_q)={0.41*vdd} v(xbed.xfe.xback.xcore.sense_i)={0.49*vdd}
+ v(xbed.xfe.xback.xcore.sense_q)={0.49*vdd} v(xbed.xfe.xback.xcore.common_i)={0.15*vdd}
+ v(xbed.xfe.xback.xcore.common_q)={0.15*vdd} v(xbed.xfe.xback.xcore.replica_i)={0.15*vdd}
+ v(xbed.xfe.xback.xcore.replica_q)={0.15*vdd}
+ v(xbed.xfe.xback.xcore.sink_gate_i)={0.32*vdd}
+ v(xbed.xfe.xback.xcore.sink_gate_q)={0.32*vdd}
+ v(xbed.xfe.xback.xcore.ibleed_copy_i)={0.40*vdd}
+ v(xbed.xfe.xback.xcore.ibleed_copy_q)={0.40*vdd}
+ v(xbed.xfe.xback.xcore.track_drain_i)={0.24*vdd}
+ v(xbed.xfe.xback.xcore.track_drain_q)={0.24*vdd}
+ v(xbed.xfe.xback.xcore.bleed_drain_i)={0.26*vdd}
+ v(xbed.xfe.xback.xcore.bleed_drain_q)={0.26*vdd} v(xbed.xfe.rf)={0.27*vdd}
+ v(xbed.xfe.xback.xcore.bb_0)={0.27*vdd} v(xbed.xfe.xback.xcore.bb_90)={0.27*vdd}
+ v(xbed.xfe.xback.xcore.bb_180)={0.27*vdd} v(xbed.xfe.xback.xcore.bb_270)={0.27*vdd}
+ v(if_i_p)={0.49*vdd} v(if_i_n)={0.49*vdd} v(if_q_p)={0.49*vdd} v(if_q_n)={0.49*vdd}
