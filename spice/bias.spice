.subckt bias_reference pgate pcas ngate ncas vdd vss
* beta multiplier, k = 4, 10 uA in each branch
* long nmos for low dibl, and the pmos side is a low-voltage cascode so its drains sit where the output mirrors' do
xn1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u
xn2 pgate ngate ns vss sg13_lv_nmos w=8u l=2u ng=4
xp1 p1 pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp1c ngate pcas p1 vdd sg13_lv_pmos w=4u l=1u ng=2
xp2 p2 pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp2c pgate pcas p2 vdd sg13_lv_pmos w=4u l=1u ng=2

* rs, ten units of the tia's rf resistor
xr1 ns r1 vss rppd w=4u l=18.25u
xr2 r1 r2 vss rppd w=4u l=18.25u
xr3 r2 r3 vss rppd w=4u l=18.25u
xr4 r3 r4 vss rppd w=4u l=18.25u
xr5 r4 r5 vss rppd w=4u l=18.25u
xr6 r5 r6 vss rppd w=4u l=18.25u
xr7 r6 r7 vss rppd w=4u l=18.25u
xr8 r7 r8 vss rppd w=4u l=18.25u
xr9 r8 r9 vss rppd w=4u l=18.25u
xr10 r9 vss vss rppd w=4u l=18.25u

* start-up
* the pull-up is a long weak pmos of about 0.3 uA, which xst2 holds low once the core runs
* the kick pulls the cascode gate too, because pcas has no current of its own in the zero state
xst1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xst2 kick ngate vss vss sg13_lv_nmos w=1u l=2u
xst3 pgate kick vss vss sg13_lv_nmos w=1u l=0.5u
xst4 pcas kick vss vss sg13_lv_nmos w=1u l=0.5u

* cascode gates, 5 uA each, weak diodes for about 0.25 v across the mirrors
xc1 pcas ngate vss vss sg13_lv_nmos w=1u l=2u
xc2 pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=2u
xc3 ncas pgate vdd vdd sg13_lv_pmos w=2u l=1u
xc4 ncas ncas vss vss sg13_lv_nmos w=0.5u l=4u
.ends bias_reference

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
* pmos pair for the low input level, 5 uA tail
* the loads run at the driver's current density, so out sits near their own gate voltage
xt st tail vdd vdd sg13_lv_pmos w=2u l=1u
xa ma ref st st sg13_lv_pmos w=4u l=2u
xb out sense st st sg13_lv_pmos w=4u l=2u
xla ma ma vss vss sg13_lv_nmos w=1u l=2u
xlb out ma vss vss sg13_lv_nmos w=1u l=2u

* dominant pole, 1 pF
xcc out vss cap_cmim w=26u l=26u
.ends bias_replica_amp

.subckt bias_bleed gate sense pcas out_i out_q vdd vss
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

.subckt bias ibias_lna ibias_i ibias_q ibleed_i ibleed_q vcm_out vdd vss
xref pgate pcas ngate ncas vdd vss bias_reference
xdiv vcm_out ref vdd vss bias_divider
xamp ref sense gate pgate vdd vss bias_replica_amp
xbleed gate sense pcas ibleed_i ibleed_q vdd vss bias_bleed

* lna, ten times the core, 2 um fingers as in the core
xl dl pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=20
xlc ibias_lna pcas dl vdd sg13_lv_pmos w=40u l=1u ng=20

* ota sinks, four times a cascoded 5 uA reference
xs sp pgate vdd vdd sg13_lv_pmos w=2u l=1u
xsc nref pcas sp vdd sg13_lv_pmos w=2u l=1u
xn sn nref vss vss sg13_lv_nmos w=1u l=2u
xnc nref ncas sn vss sg13_lv_nmos w=1u l=2u
xi di nref vss vss sg13_lv_nmos w=4u l=2u ng=4
xic ibias_i ncas di vss sg13_lv_nmos w=4u l=2u ng=4
xq dq nref vss vss sg13_lv_nmos w=4u l=2u ng=4
xqc ibias_q ncas dq vss sg13_lv_nmos w=4u l=2u ng=4
.ends bias
