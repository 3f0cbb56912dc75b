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
