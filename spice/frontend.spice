.subckt frontend_input rf_in rf ibias vdd vss
* input match
xcdc rf_in gate_ext cap_cmim w=60u l=60u
xlg gate_ext gate coil l=6.2n
xls source vss coil l=0.85n
xld vdd drain coil l=8n
xlna gate source drain rf ibias vdd vss lna

* wire loads between the LNA and the core
xw_drain drain vss cparasitic c=20f
xw_rf rf vss cparasitic c=20f
.ends frontend_input

.subckt frontend_back rf lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n ibias_lna vdd vss
* one separate chain for each phase
xlo_0 lo_0 sw_0 lo_bias lo_level lo_hold vdd vss lo_buffer
xlo_90 lo_90 sw_90 lo_bias lo_level lo_hold vdd vss lo_buffer
xlo_180 lo_180 sw_180 lo_bias lo_level lo_hold vdd vss lo_buffer
xlo_270 lo_270 sw_270 lo_bias lo_level lo_hold vdd vss lo_buffer

xcore rf sw_0 sw_90 sw_180 sw_270 if_i_p if_i_n if_q_p if_q_n vcm_out ibias_i ibias_q ibleed_i ibleed_q vdd vss core
xbias ibias_lna ibias_i ibias_q ibleed_i ibleed_q vcm_out lo_bias lo_level lo_hold rf_rest vdd vss bias

* dc return of the rf node while every switch is held off, about 200 kOhm
xrf_rest rf rf_rest vss rppd w=0.5u l=380u
.ends frontend_back

.subckt frontend rf_in lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd vss
xinput rf_in rf ibias_lna vdd vss frontend_input
xback rf lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n ibias_lna vdd vss frontend_back
.ends frontend
