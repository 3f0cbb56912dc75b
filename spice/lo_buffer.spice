.subckt lo_buffer in out vdd vss
* weak pull-up lowers the trip point and widens the pulse most where the
* edges are slowest (ss_cold); its width sets the gap at ff_hot near 5 ps
xn1 n1 in vss vss sg13_lv_nmos w=3.8u l=0.13u ng=1
xp1 n1 in vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1

* taper of about 1.5
xn2 n2 n1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xp2 n2 n1 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2

* fan-out of about 2.6 into the last stage
xn3 n3 n2 vss vss sg13_lv_nmos w=5.9u l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=4

* last stage drives one switch gate of about 70 fF. both devices are strong,
* because the switch threshold lies high in the swing, where a weak pull-up
* spends most of its edge
xn4 out n3 vss vss sg13_lv_nmos w=25u l=0.13u ng=8
xp4 out n3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=6
.ends lo_buffer
