.subckt bias_lo out sense source pcas pb nref vdd vss
* replica switch, one switch's eight 3 um fingers as separate instances, at
* 20 uA as the threshold is defined
xrep1 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep2 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep3 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep4 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep5 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep6 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep7 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1
xrep8 replica replica source vss sg13_lv_nmos w=3u l=0.13u ng=1

* four fingers of the bleed replica's source for 20 uA, 2.5 % narrower for
* their larger drain voltage. a cascode as the bleed's own left 0.09 V across
* it at ss_cold
xrs replica pb vdd vdd sg13_lv_pmos w=7.8u l=1u ng=4

* the replica's source sits at 0.28 vdd on its own rf units, 14/4 of the
* bleed replica's string at 4/11 of its current. on the divider's tap the
* replica's current and its return sink differed by 1.2 uA at ss_cold, which
* moved vcm_out by 10 mV
xsr1 source sr1 vss rppd w=4u l=18.25u
xsr2 sr1 sr2 vss rppd w=4u l=18.25u
xsr3 sr2 sr3 vss rppd w=4u l=18.25u
xsr4 sr3 sr4 vss rppd w=4u l=18.25u
xsr5 sr4 sr5 vss rppd w=4u l=18.25u
xsr6 sr5 sr6 vss rppd w=4u l=18.25u
xsr7 sr6 sr7 vss rppd w=4u l=18.25u
xsr8 sr7 sr8 vss rppd w=4u l=18.25u
xsr9 sr8 sr9 vss rppd w=4u l=18.25u
xsr10 sr9 sr10 vss rppd w=4u l=18.25u
xsr11 sr10 sr11 vss rppd w=4u l=18.25u
xsr12 sr11 sr12 vss rppd w=4u l=18.25u
xsr13 sr12 sr13 vss rppd w=4u l=18.25u
xsr14 sr13 vss vss rppd w=4u l=18.25u

* shift, four copies of the bleed replica's current into an rppd string, so
* that it follows vdd and the rppd corner, less what the threshold drives
* through the second string to ground. the ratio of the strings makes the
* shift fall by 0.295 of the threshold, which with the chains' first stage
* holds the gap within 2.9 to 7.0 ps over the corners and 2.25 to 7.27 ps at
* the crossings of the specification's ranges
xss1 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xss2 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xss3 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xss4 shifted pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xs1 shifted s1 vss rppd w=4u l=51.4u
xs2 s1 s2 vss rppd w=4u l=51.4u
xs3 s2 s3 vss rppd w=4u l=51.4u
xs4 s3 sense vss rppd w=4u l=51.4u
xv1 shifted v1 vss rppd w=2u l=87.7u
xv2 v1 v2 vss rppd w=2u l=87.7u
xv3 v2 v3 vss rppd w=2u l=87.7u
xv4 v3 vss vss rppd w=2u l=87.7u
* carries fast steps of out past the string to the amplifier. 14, 18 and
* 24 um gave loop margins within 1.5 degrees of each other, and 18 um was
* kept; how it divides a step against the pair's gate was not worked out
* again after the strings' ratio changed
xsf shifted sense cap_cmim w=18u l=18u

* amplifier, nmos pair at the threshold level, 40 uA tail
xt1 tail nref vss vss sg13_lv_nmos w=4u l=2u ng=4
xt2 tail nref vss vss sg13_lv_nmos w=4u l=2u ng=4
* wide for gm at 20 uA and a low offset, two instances a side
xa1 left shifted tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xa2 left shifted tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xb1 right replica tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xb2 right replica tail vss sg13_lv_nmos w=16u l=0.5u ng=4
* loads and mirrors two instances each. their mismatch, the output's ratio
* error, sets most of the offset
xla1 left left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xla2 left left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlb1 right right vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlb2 right right vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlc1 turn left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlc2 turn left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xnd1 turn turn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xnd2 turn turn vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* output, eight times each side, 160 uA standing and up to 320 uA for the
* gates just after release
xp out right vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
xn out turn vss vss sg13_lv_nmos w=16u l=0.5u ng=8
* 2.9 pF for a phase margin above 60 degrees at ss_cold with the chains
* released; 1.9 pF gave 58.8
xcd out vss cap_cmim w=44u l=44u

.ends bias_lo

.subckt bias_low level bias pb hold vdd vss
* held level, the bias less about 0.19 vdd from a quarter of the bleed
* replica's current through rppd, so it follows vdd and the rppd corner.
* 2.5 uA, because the bias's own output resistance turns this load into a
* shift of lo_bias: 10 uA moved it by 4 mV and the gap by 0.25 ps
xlt mirror pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xld mirror mirror vss vss sg13_lv_nmos w=2u l=1u ng=1
xls low mirror vss vss sg13_lv_nmos w=2u l=1u ng=1
xl1 bias l1 vss rppd w=1u l=184u
xl2 l1 low vss rppd w=1u l=184u

* the chains' level, low on hold and the bias while the lo runs
xhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln level hold low vss sg13_lv_nmos w=1u l=0.13u ng=1
xlp level hold_b low vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrn level hold_b bias vss sg13_lv_nmos w=1u l=0.13u ng=1
xrp level hold bias vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bias_low
