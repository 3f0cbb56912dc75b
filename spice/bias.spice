.subckt bias_reference pgate pcas ngate ncas vdd vss
* beta multiplier, 10 uA in each branch
xn1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u
xn2 nx ngate ns vss sg13_lv_nmos w=8u l=2u ng=4
xp1 ngate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp2 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp2c nx pcas pgate vdd sg13_lv_pmos w=4u l=1u ng=2

* rs, nine units of the tia's rf resistor
xr1 ns r1 vss rppd w=2u l=9u
xr2 r1 r2 vss rppd w=2u l=9u
xr3 r2 r3 vss rppd w=2u l=9u
xr4 r3 r4 vss rppd w=2u l=9u
xr5 r4 r5 vss rppd w=2u l=9u
xr6 r5 r6 vss rppd w=2u l=9u
xr7 r6 r7 vss rppd w=2u l=9u
xr8 r7 r8 vss rppd w=2u l=9u
xr9 r8 vss vss rppd w=2u l=9u

* start-up
* the pull-up is a long weak pmos, so about 0.2 uA flows once the core runs
xst1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xst2 kick ngate vss vss sg13_lv_nmos w=1u l=2u
xst3 pgate kick vss vss sg13_lv_nmos w=1u l=0.5u

* cascode gates, 5 uA each
xc1 pcas ngate vss vss sg13_lv_nmos w=1u l=2u
xc2 pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=2u
xc3 ncas pgate vdd vdd sg13_lv_pmos w=2u l=1u
xc4 ncas ncas vss vss sg13_lv_nmos w=0.5u l=6u
.ends bias_reference

.subckt bias_divider vcm ref vdd vss
* 60 kOhm, taps at 0.5 and 0.22 of vdd
xd1 vdd d1 vss rppd w=1u l=58.1u
xd2 d1 vcm vss rppd w=1u l=58.1u
xd3 vcm d3 vss rppd w=1u l=65.1u
xd4 d3 ref vss rppd w=1u l=0.5u
xd5 ref vss vss rppd w=1u l=51.1u
xc1 vcm vss cap_cmim w=36u l=36u
xc2 ref vss cap_cmim w=26u l=26u
.ends bias_divider

.subckt bias_replica_amp ref sense out tail vdd vss
xt st tail vdd vdd sg13_lv_pmos w=2u l=1u
xa ma sense st st sg13_lv_pmos w=4u l=1u
xb out ref st st sg13_lv_pmos w=4u l=1u
xla ma ma vss vss sg13_lv_nmos w=1u l=2u
xlb out ma vss vss sg13_lv_nmos w=1u l=2u

* dominant pole on the gate line
xcc vdd out cap_cmim w=26u l=26u
.ends bias_replica_amp

.subckt bias_bleed gate sense pcas out_i out_q vdd vss
* replica, 0.22 vdd across four rf units in series
xr sr gate vdd vdd sg13_lv_pmos w=22u l=1u ng=4
xrc sense pcas sr vdd sg13_lv_pmos w=22u l=1u ng=4
xr1 sense s1 vss rppd w=2u l=9u
xr2 s1 s2 vss rppd w=2u l=9u
xr3 s2 s3 vss rppd w=2u l=9u
xr4 s3 vss vss rppd w=2u l=9u

* outputs, one each
xi di gate vdd vdd sg13_lv_pmos w=22u l=1u ng=4
xic out_i pcas di vdd sg13_lv_pmos w=22u l=1u ng=4
xq dq gate vdd vdd sg13_lv_pmos w=22u l=1u ng=4
xqc out_q pcas dq vdd sg13_lv_pmos w=22u l=1u ng=4
.ends bias_bleed

.subckt bias ibias_lna ibias_i ibias_q ibleed_i ibleed_q vcm_out vdd vss
xref pgate pcas ngate ncas vdd vss bias_reference
xdiv vcm_out ref vdd vss bias_divider
xamp ref sense gate pgate vdd vss bias_replica_amp
xbleed gate sense pcas ibleed_i ibleed_q vdd vss bias_bleed

* lna, ten times the core
xl dl pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xlc ibias_lna pcas dl vdd sg13_lv_pmos w=40u l=1u ng=8

* ota sinks, twice the core
xi di ngate vss vss sg13_lv_nmos w=4u l=2u ng=2
xic ibias_i ncas di vss sg13_lv_nmos w=4u l=2u ng=2
xq dq ngate vss vss sg13_lv_nmos w=4u l=2u ng=2
xqc ibias_q ncas dq vss sg13_lv_nmos w=4u l=2u ng=2
.ends bias
