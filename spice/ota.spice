.subckt ota_amp in_p in_n out_p out_n cmfb ibias tail vdd vss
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
* the bleed still pulls both outputs down while the input pair is off.
* 0.5 um keeps their ratio to the cmfb diode over the corners
xsource_p out_p cmfb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xsource_n out_n cmfb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8

* class ab half. each push device mirrors a tenth-size copy of the opposite
* driver, so its quiescent current equals the driver's and it sources the
* positive swing. the path is dc coupled because a coupling capacitor with a
* hold resistor left a doublet near 400 kHz, a 0.6 % tail of about 600 ns
xcopy_p push_p first_p vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xcopy_n push_n first_n vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xmirror_p push_p push_p vdd vdd sg13_lv_pmos w=5u l=0.3u
xmirror_n push_n push_n vdd vdd sg13_lv_pmos w=5u l=0.3u
xpush_p out_p push_p vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
xpush_n out_n push_n vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10

* miller compensation, 0.86 pF with a 1.4 kOhm nulling resistor, about half
* of what a class a stage would take because the push doubles the second-stage gm
xnull_p first_n null_p vss rppd w=1u l=5u
xcomp_p null_p out_p cap_cmim w=24u l=24u
xnull_n first_p null_n vss rppd w=1u l=5u
xcomp_n null_n out_n cap_cmim w=24u l=24u
.ends ota_amp

.subckt ota_cmfb out_p out_n vcm_out cmfb ibleed tail vdd vss
* output common-mode sense
xsense_p out_p sense vss rppd w=0.5u l=190u
xsense_n out_n sense vss rppd w=0.5u l=190u
xlead_p out_p sense cap_cmim w=8u l=8u
xlead_n out_n sense cap_cmim w=8u l=8u

* tail from a quarter of the bleed reference, because the output sources carry
* only the bleed current. its cascode holds it at the sinks' drain voltage as
* in the bleed reference
xtrack_cascode ibleed_copy tail track_drain vss sg13_lv_nmos w=2.5u l=0.5u
xtrack track_drain ibleed track vss sg13_lv_nmos w=5u l=2u
xdegen1 track d1 vss rppd w=1u l=7.48u
xdegen2 d1 d2 vss rppd w=1u l=7.48u
xdegen3 d2 d3 vss rppd w=1u l=7.48u
xdegen4 d3 vss vss rppd w=1u l=7.48u
xtrack_diode ibleed_copy ibleed_copy vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror sink_gate ibleed_copy vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* the reference drain sits below a replica of the pair, so the tail sees
* nearly the same drain voltage. 6 um keeps the ratio where the replica is
* not saturated, at ff_hot
xreplica sink_gate vcm_out replica vss sg13_lv_nmos w=32u l=0.5u ng=8
xsink_ref replica sink_gate vss vss sg13_lv_nmos w=24u l=6u ng=2
xsink common sink_gate vss vss sg13_lv_nmos w=48u l=6u ng=4

* pair
xpair_a dummy sense common vss sg13_lv_nmos w=32u l=0.5u ng=8
xpair_b cmfb vcm_out common vss sg13_lv_nmos w=32u l=0.5u ng=8

* the diode sets the output sources at x16, the dummy gives the pair equal drain voltages
xdiode cmfb cmfb vdd vdd sg13_lv_pmos w=2.5u l=0.5u
xdummy dummy dummy vdd vdd sg13_lv_pmos w=2.5u l=0.5u
.ends ota_cmfb

.subckt ota in_p in_n out_p out_n vcm_out ibias ibleed tail vdd vss
xamp in_p in_n out_p out_n cmfb ibias tail vdd vss ota_amp
xcmfb out_p out_n vcm_out cmfb ibleed tail vdd vss ota_cmfb
.ends ota
