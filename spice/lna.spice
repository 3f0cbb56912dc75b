.subckt lna gate source drain out ibias vdd vss
* 126 fingers of 2.5 um give about 48 mS at 4 mA in moderate inversion
xm1 mid gate source vss sg13_lv_nmos w=315u l=0.13u ng=126
* cascode as wide as m1, so m1 keeps vdd less one vgs across it
xm2 drain vdd mid vss sg13_lv_nmos w=315u l=0.13u ng=126

* sets the input ft near 8.5 GHz, which with ls gives the 50 ohm real part
xcgs gate source cap_cmim w=15u l=15u

* gate bias, 3 of the 126 fingers, so 100 uA gives 4 mA
xrep ibias ibias vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3
* 20 kOhm, well above the impedance at the gate
xrb ibias gate vss rppd w=0.5u l=40u

* holds the 8 nH drain coil near self-resonance, so the share reaching the switches
* moves little with their on-resistance
xcd drain vdd cap_cmim w=10u l=10u

* 7.3 pF, about 9 ohm against the rf node
xcc drain out cap_cmim w=70u l=70u
.ends lna
