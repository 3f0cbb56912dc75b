.subckt mixer rf lo_0 lo_90 lo_180 lo_270 bb_0 bb_90 bb_180 bb_270 vss
* switches, about 60 ohm on at tt with the gate at vdd and the source at vcm_in
xsw0 bb_0 lo_0 rf vss sg13_lv_nmos w=24u l=0.13u ng=8
xsw90 bb_90 lo_90 rf vss sg13_lv_nmos w=24u l=0.13u ng=8
xsw180 bb_180 lo_180 rf vss sg13_lv_nmos w=24u l=0.13u ng=8
xsw270 bb_270 lo_270 rf vss sg13_lv_nmos w=24u l=0.13u ng=8
.ends mixer
