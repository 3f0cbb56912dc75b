.subckt ota_amp in_p in_n out_p out_n cmfb ibias vdd vss
* bias and tail, 20 uA mirrored x8.5
xbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xtail tail ibias vdd vdd sg13_lv_pmos w=34u l=0.5u ng=17

* input pair, wide so it keeps its tail in saturation at 0.30 V and 1.08 V
xin_p first_n in_p tail tail sg13_lv_pmos w=192u l=0.5u ng=32
xin_n first_p in_n tail tail sg13_lv_pmos w=192u l=0.5u ng=32

* first-stage loads, diode connected for the common mode only
xload_p first_p load_gate vss vss sg13_lv_nmos w=24u l=0.5u ng=6
xload_n first_n load_gate vss vss sg13_lv_nmos w=24u l=0.5u ng=6
xsense_p first_p load_gate vss rppd w=0.5u l=770u
xsense_n first_n load_gate vss rppd w=0.5u l=770u

* cross-coupled pair cancels about 40 % of the first-stage output conductance.
* it runs at the loads' current density, so the share holds over corners
xcross_p first_p first_n vss vss sg13_lv_nmos w=0.6u l=0.5u
xcross_n first_n first_p vss vss sg13_lv_nmos w=0.6u l=0.5u

* output drivers, x3.3 of the first-stage loads
xdrive_p out_n first_p vss vss sg13_lv_nmos w=80u l=0.5u ng=20
xdrive_n out_p first_n vss vss sg13_lv_nmos w=80u l=0.5u ng=20

* output sources carry the bleed current and take the common-mode control, so
* the bleed still pulls both outputs down while the input pair is off
xsource_p out_p cmfb vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
xsource_n out_n cmfb vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6

* class ab half, driven from the first stage through 1 pF above about 350 kHz.
* it sources the positive swing that the quiescent current alone cannot at ss_cold
xpush_p out_p push_p vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
xpush_n out_n push_n vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
xcouple_p first_n push_p cap_cmim w=26u l=26u
xcouple_n first_p push_n cap_cmim w=26u l=26u
xhold_p cmfb push_p vss rppd w=0.5u l=770u
xhold_n cmfb push_n vss rppd w=0.5u l=770u

* miller compensation, 0.86 pF with a 2.6 kOhm nulling resistor
xnull_p first_n null_p vss rppd w=1u l=10u
xcomp_p null_p out_p cap_cmim w=24u l=24u
xnull_n first_p null_n vss rppd w=1u l=10u
xcomp_n null_n out_n cap_cmim w=24u l=24u
.ends ota_amp

.subckt ota_cmfb out_p out_n vcm_out cmfb ibias vdd vss
* output common-mode sense
xsense_p out_p sense vss rppd w=0.5u l=190u
xsense_n out_n sense vss rppd w=0.5u l=190u
xlead_p out_p sense cap_cmim w=8u l=8u
xlead_n out_n sense cap_cmim w=8u l=8u

* 20 uA tail. the reference drain sits below a replica of the pair, so the
* tail sees the same drain voltage even at 1.08 V and -40 C
xmirror sink_gate ibias vdd vdd sg13_lv_pmos w=2u l=0.5u
xreplica sink_gate vcm_out replica vss sg13_lv_nmos w=32u l=0.5u ng=8
xsink_ref replica sink_gate vss vss sg13_lv_nmos w=16u l=2u ng=2
xsink common sink_gate vss vss sg13_lv_nmos w=32u l=2u ng=4

* pair
xpair_a dummy sense common vss sg13_lv_nmos w=32u l=0.5u ng=8
xpair_b cmfb vcm_out common vss sg13_lv_nmos w=32u l=0.5u ng=8

* the diode sets the output sources at x52, the dummy gives the pair equal drain voltages
xdiode cmfb cmfb vdd vdd sg13_lv_pmos w=1.15u l=0.3u
xdummy dummy dummy vdd vdd sg13_lv_pmos w=1.15u l=0.3u
.ends ota_cmfb

.subckt ota in_p in_n out_p out_n vcm_out ibias vdd vss
xamp in_p in_n out_p out_n cmfb ibias vdd vss ota_amp
xcmfb out_p out_n vcm_out cmfb ibias vdd vss ota_cmfb
.ends ota
