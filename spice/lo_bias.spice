.subckt bias_lo out sense rest hold vcm_in pgate pb nref vdd vss
* replica switch, half of one switch in four instances of its 3 um fingers,
* at half of 20 uA. separate instances average their length errors
xrep1 replica replica vcm_in vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep2 replica replica vcm_in vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep3 replica replica vcm_in vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep4 replica replica vcm_in vss sg13_lv_nmos w=3u l=0.13u ng=1
xrs1 replica pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xrs2 replica pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* takes the replica's 10 uA back out of the 12 kOhm tap, which it would
* otherwise lift by about 120 mV
xrt1 vcm_in nref vss vss sg13_lv_nmos w=1u l=2u ng=1
xrt2 vcm_in nref vss vss sg13_lv_nmos w=1u l=2u ng=1

* shift, a part that follows vdd less a share of the threshold, so that the threshold
* sits at the middle of the coupled gates' swing. the vdd part is four
* copies of the bleed replica's current, 0.22 vdd over four rf units, into a
* string of a quarter of the resistance, so it follows vdd and the rppd
* corner and averages the copies' mismatch. the threshold part lowers the
* shift where the threshold is high, because the slow edges of ss_cold put
* the middle of the swing lower against its mean than at tt
xss1 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xss2 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xss3 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xss4 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xs1 shifted s1 vss rppd w=4u l=45.6u
xs2 s1 s2 vss rppd w=4u l=45.6u
xs3 s2 s3 vss rppd w=4u l=45.6u
xs4 s3 sense vss rppd w=4u l=45.6u
xv1 shifted v1 vss rppd w=2u l=129.4u
xv2 v1 v2 vss rppd w=2u l=129.4u
xv3 v2 v3 vss rppd w=2u l=129.4u
xv4 v3 vss vss rppd w=2u l=129.4u
* carries fast steps of out past the string to the amplifier. sized with the
* pair's gate so that the string divides steps as it divides dc; a smaller
* one leaves a slow tail of a few mV after hold release
xsf shifted sense cap_cmim w=18u l=18u

* amplifier, nmos pair at the threshold level, 20 uA tail
xt tail nref vss vss sg13_lv_nmos w=4u l=2u ng=4
* wide for gm at 10 uA and a low offset, two instances a side
xa1 left shifted tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xa2 left shifted tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xb1 right replica tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xb2 right replica tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xla left left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlb right right vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlc turn left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xnd turn turn vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* output, sixteen times each side, 160 uA standing and up to 320 uA for the
* gates in hold and just after release
xp out right vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
xn out turn vss vss sg13_lv_nmos w=16u l=0.5u ng=8
xcd out vss cap_cmim w=36u l=36u

* release switch. on hold the coupled gates are tied to their chains and
* would draw up to 0.3 mA through their bias resistors, so their common node
* floats at the gates' mean instead. the switch is shared, because the four
* phases' currents cancel there while the lo runs, and one in each phase
* rectified its own phase's current
xhold_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xhold_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xrelease_n out hold_b rest vss sg13_lv_nmos w=16u l=0.13u ng=4
xrelease_p out hold rest vdd sg13_lv_pmos w=32u l=0.13u ng=8
.ends bias_lo
