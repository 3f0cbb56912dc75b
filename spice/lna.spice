.subckt lna gate source drain out ibias vdd vss
* 126 fingers of 2.5 um give about 48 mS at 4 mA in moderate inversion
xm1 mid gate source vss sg13_lv_nmos w=315u l=0.13u ng=126
* cascode as wide as m1, its gate shared with the replica's cascode, so m1's drain
* sits where the replica's does instead of following vdd
xm2 drain cascode mid vss sg13_lv_nmos w=315u l=0.13u ng=126

* sets the input ft, which with ls gives the 50 ohm real part
* 14 um rather than 15 um, because m1 now sits at a lower drain voltage with more cgd
xcgs gate source cap_cmim w=14u l=14u

* gate bias replica, 3 of the 126 fingers of m1 and of m2, so 100 uA gives 4 mA
xrep rep_drain rep_gate vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3
xrepc rep_gate ibias rep_drain vss sg13_lv_nmos w=7.5u l=0.13u ng=3
* two rf units, 0.24 v at 100 uA, which leaves about 0.2 v across m1 and xrep
xrs1 ibias rs vss rppd w=4u l=18.25u
xrs2 rs rep_gate vss rppd w=4u l=18.25u
* 20 kOhm, well above the impedance at the gate
xrb rep_gate gate vss rppd w=0.5u l=40u

* cascode gate filter, 20 kOhm and 7.3 pF
* a smaller capacitor lets m2's gate move at 2.44 GHz and costs gm into the core
xrf ibias cascode vss rppd w=0.5u l=40u
xcf cascode vss cap_cmim w=70u l=70u

* holds the 8 nH drain coil near self-resonance, so the share reaching the switches
* moves little with their on-resistance
xcd drain vdd cap_cmim w=10u l=10u

* 7.3 pF, about 9 ohm against the rf node
xcc drain out cap_cmim w=70u l=70u
.ends lna
