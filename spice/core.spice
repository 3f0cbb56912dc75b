.subckt core rf lo_0 lo_90 lo_180 lo_270 if_i_p if_i_n if_q_p if_q_n vcm_out ibias_i ibias_q ibleed_i ibleed_q vdd vss
xmixer rf lo_0 lo_90 lo_180 lo_270 bb_0 bb_90 bb_180 bb_270 vss mixer
xtia_i bb_0 bb_180 if_i_p if_i_n vcm_out ibias_i ibleed_i vdd vss tia
xtia_q bb_90 bb_270 if_q_p if_q_n vcm_out ibias_q ibleed_q vdd vss tia
.ends core
