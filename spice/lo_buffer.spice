.subckt lo_buffer in out vdd vss
* the chain widens the pulse by the slow-corner edges, so slow corners still
* see a whole pulse above the higher switch threshold there
xn1 n1 in vss vss sg13_lv_nmos w=3.8u l=0.13u ng=1
* weak pmos lowers the trip point, wider pulse at ss_cold
xp1 n1 in vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1
xn2 n2 n1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xp2 n2 n1 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=4

* last stage drives one switch gate of about 70 fF
xn4 out n3 vss vss sg13_lv_nmos w=14.3u l=0.13u ng=5
* weak pull-up delays turn-on past the neighbour's turn-off at ff_hot
xp4 out n3 vdd vdd sg13_lv_pmos w=6.7u l=0.13u ng=2
.ends lo_buffer
