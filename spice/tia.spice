.subckt tia_feedback in_p in_n out_p out_n ibleed tail vss
* feedback, 1.2 kOhm and 6.5 pF, closed-loop pole 19 MHz at tt and 16 MHz at ss_cold
xrf_p out_p in_p vss rppd w=4u l=18.25u
xrf_n out_n in_n vss rppd w=4u l=18.25u
xcf_p out_p in_p cap_cmim w=66u l=66u
xcf_n out_n in_n cap_cmim w=66u l=66u

* input filter, 20 pF as four units, because one MIM may not exceed 5625 um2
xcin_p in_p vss cap_cmim w=57.5u l=57.5u m=4
xcin_n in_n vss cap_cmim w=57.5u l=57.5u m=4

* bleed reference, 55 uA through 2 kOhm. the ota tail sits a pmos vsg above
* the input common mode, and the cascode takes about as much off it, so the
* reference drain follows the sinks' drains
xbleed_cascode ibleed tail bleed_drain vss sg13_lv_nmos w=10u l=0.5u ng=2
xbleed_ref bleed_drain ibleed bleed_ref vss sg13_lv_nmos w=20u l=2u ng=4
xdegen_ref bleed_ref vss vss rppd w=1u l=7.48u

* bleed sinks, x4 with 500 ohm each, about 0.11 V across the resistor so the
* sink stays saturated at the 0.30 V input common mode of ss_cold
xbleed_p in_p ibleed bleed_p vss sg13_lv_nmos w=80u l=2u ng=16
xdegen_p bleed_p vss vss rppd w=4u l=7.48u
xbleed_n in_n ibleed bleed_n vss sg13_lv_nmos w=80u l=2u ng=16
xdegen_n bleed_n vss vss rppd w=4u l=7.48u
.ends tia_feedback

.subckt tia in_p in_n out_p out_n vcm_out ibias ibleed vdd vss
* the ota inputs are crossed, so each side inverts
xota in_n in_p out_p out_n vcm_out ibias ibleed tail vdd vss ota
xfeedback in_p in_n out_p out_n ibleed tail vss tia_feedback
.ends tia
