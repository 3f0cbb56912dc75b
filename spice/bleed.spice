.subckt bias_divider vcm ref vdd vss
* 60 kOhm, taps at 0.5 and 0.22 of vdd, two contacts on each side of vcm
xd1 vdd d1 vss rppd w=1u l=58.1u
xd2 d1 vcm vss rppd w=1u l=58.1u
xd3 vcm ref vss rppd w=1u l=65.1u
xd4 ref vss vss rppd w=1u l=51.1u

* decoupling, 2 pF and 1 pF
xc1 vcm vss cap_cmim w=36u l=36u
xc2 ref vss cap_cmim w=26u l=26u
.ends bias_divider


.subckt bias_replica_amp ref sense out tail vdd vss
* pmos pair for the low input level, 20 uA tail. four times the first cut's
* width at the same density, because the loads' mismatch moved the lo bias
* by 7 mV sigma through the shift current copied from pb
* the loads run at the driver's current density, so out sits near their own gate voltage
xt1 st tail vdd vdd sg13_lv_pmos w=2u l=1u
xt2 st tail vdd vdd sg13_lv_pmos w=2u l=1u
xt3 st tail vdd vdd sg13_lv_pmos w=2u l=1u
xt4 st tail vdd vdd sg13_lv_pmos w=2u l=1u
xa1 ma ref st st sg13_lv_pmos w=8u l=2u
xa2 ma ref st st sg13_lv_pmos w=8u l=2u
xb1 out sense st st sg13_lv_pmos w=8u l=2u
xb2 out sense st st sg13_lv_pmos w=8u l=2u
xla1 ma ma vss vss sg13_lv_nmos w=2u l=2u
xla2 ma ma vss vss sg13_lv_nmos w=2u l=2u
xlb1 out ma vss vss sg13_lv_nmos w=2u l=2u
xlb2 out ma vss vss sg13_lv_nmos w=2u l=2u

* dominant pole, 6 pF for the fourfold gm and for the pole at pb, which the
* lo bias generator's and the held level's mirrors load as well
xcc out vss cap_cmim w=64u l=64u
.ends bias_replica_amp

.subckt bias_bleed gate sense pcas out_i out_q pb vdd vss
* driver, 30 uA into a cascoded diode
xn pb gate vss vss sg13_lv_nmos w=12u l=2u ng=6
xd pd pb vdd vdd sg13_lv_pmos w=12u l=1u ng=6
xdc pb pcas pd vdd sg13_lv_pmos w=12u l=1u ng=6

* replica, 0.22 vdd across four rf units in series
xr sr pb vdd vdd sg13_lv_pmos w=22u l=1u ng=11
xrc sense pcas sr vdd sg13_lv_pmos w=22u l=1u ng=11
xr1 sense s1 vss rppd w=4u l=18.25u
xr2 s1 s2 vss rppd w=4u l=18.25u
xr3 s2 s3 vss rppd w=4u l=18.25u
xr4 s3 vss vss rppd w=4u l=18.25u

* outputs, equal to the replica
xi di pb vdd vdd sg13_lv_pmos w=22u l=1u ng=11
xic out_i pcas di vdd sg13_lv_pmos w=22u l=1u ng=11
xq dq pb vdd vdd sg13_lv_pmos w=22u l=1u ng=11
xqc out_q pcas dq vdd sg13_lv_pmos w=22u l=1u ng=11
.ends bias_bleed
