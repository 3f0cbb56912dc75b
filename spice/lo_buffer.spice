.subckt lo_buffer in out vdd vss
* taper of about 2.5 from a light load on the 100 ohm phase source
xn1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 n2 n1 vss vss sg13_lv_nmos w=2.5u l=0.13u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* last stage drives one switch gate of about 70 fF
xn4 out n3 vss vss sg13_lv_nmos w=15u l=0.13u ng=5
xp4 out n3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10
.ends lo_buffer
