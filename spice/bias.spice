.subckt bias_reference pgate pcas ngate ncas vdd vss
* gm device, one finger of the lna's m1 at m1's current density, so the lna's gm follows 1/rs
xn1 d1 ngate vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* cascode at core_cas, which holds n1's drain near 0.2 v as m1's is held
xn1c ngate core_cas d1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* k = 8, so three rf units set about 32 uA, m1's 4 mA over its 126 fingers
xn2 d2 ngate ns vss sg13_lv_nmos w=20u l=0.13u ng=8
* as xn1c, so n2's drain voltage does not follow pgate and the supply
xn2c pgate core_cas d2 vss sg13_lv_nmos w=20u l=0.13u ng=8
* 2 um long pmos, the same density as the mirrors fed from pgate
* xp1 is narrower by the 4 uA that xg adds to n1 through xgr
xp1 p1 pgate vdd vdd sg13_lv_pmos w=22u l=2u ng=6
xp1c ngate pcas p1 vdd sg13_lv_pmos w=22u l=2u ng=6
xp2 p2 pgate vdd vdd sg13_lv_pmos w=26u l=2u ng=6
xp2c pgate pcas p2 vdd sg13_lv_pmos w=26u l=2u ng=6

* rs, three units of the tia's rf resistor
xr1 ns r1 vss rppd w=4u l=18.25u
xr2 r1 r2 vss rppd w=4u l=18.25u
xr3 r2 vss vss rppd w=4u l=18.25u

* core cascode gate
* 4 uA through 45 kOhm lifts core_cas about 0.2 v above ngate. it is tied to ngate, not
* to its own diode, because a separate diode let the operating point search stall with n1 cut off
xg core_cas pgate vdd vdd sg13_lv_pmos w=2u l=1u
xgr core_cas ngate vss rppd w=0.5u l=90u

* start-up
* the pull-up is a long weak pmos of about 0.3 uA. xst2 copies xc4 and holds it low once
* the core runs, since ngate and core_cas can float up to 0.4 v while the core is off
* the kick pulls the cascode gate too, because pcas has no current of its own in the zero state
xst1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xst2 kick ncas vss vss sg13_lv_nmos w=0.5u l=4u
xst3 pgate kick vss vss sg13_lv_nmos w=1u l=0.5u
xst4 pcas kick vss vss sg13_lv_nmos w=1u l=0.5u

* cascode gates, 5 uA each, weak diodes for about 0.25 v across the mirrors
xc1 pcas ncas vss vss sg13_lv_nmos w=0.5u l=4u
xc2 pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=2u
xc3 ncas pgate vdd vdd sg13_lv_pmos w=2u l=1u
xc4 ncas ncas vss vss sg13_lv_nmos w=0.5u l=4u
.ends bias_reference
.subckt bias ibias_lna ibias_i ibias_q ibleed_i ibleed_q vcm_out lo_bias lo_level lo_hold rf_rest vdd vss
xref pgate pcas ngate ncas vdd vss bias_reference
xdiv vcm_out ref vdd vss bias_divider
xamp ref sense gate pgate vdd vss bias_replica_amp
xbleed gate sense pcas ibleed_i ibleed_q pb vdd vss bias_bleed
xlo lo_bias lo_bias rf_rest pcas pb nref vdd vss bias_lo

* lna, three times xp2, for the three fingers of the lna's replica
* no cascode, because the lna's bias node sits near 0.84 v, 0.24 v below vdd at ss_cold
xl ibias_lna pgate vdd vdd sg13_lv_pmos w=78u l=2u ng=18

* ota sinks, four times a cascoded 5 uA reference
xs sp pgate vdd vdd sg13_lv_pmos w=2u l=1u
xsc nref pcas sp vdd sg13_lv_pmos w=2u l=1u
xn sn nref vss vss sg13_lv_nmos w=1u l=2u
xnc nref ncas sn vss sg13_lv_nmos w=1u l=2u
xi di nref vss vss sg13_lv_nmos w=4u l=2u ng=4
xic ibias_i ncas di vss sg13_lv_nmos w=4u l=2u ng=4
xq dq nref vss vss sg13_lv_nmos w=4u l=2u ng=4
xqc ibias_q ncas dq vss sg13_lv_nmos w=4u l=2u ng=4

* held level of the lo chains, last, so that the mismatch draws of the
* devices above keep their order
xlow lo_level lo_bias pb lo_hold vdd vss bias_low
.ends bias
