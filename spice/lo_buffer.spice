.subckt lo_buffer in out bias level hold vdd vss
* every chain device is eight separate instances of two fingers, so that
* eight length errors average. two fingers an instance keep the drain area,
* and the power, of one wide device

* first stage, 7.6 um against 8.0 um. its pull-up sets how the gap moves
* over the corners: 0.15 um less an instance narrows it by 4.4, 7.4 and
* 2.9 ps at tt, ss_cold and ff_hot
xn1a n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xn1b n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xn1c n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xn1d n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xn1e n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xn1f n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xn1g n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xn1h n1 in vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2
xp1a n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
xp1b n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
xp1c n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
xp1d n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
xp1e n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
xp1f n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
xp1g n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
xp1h n1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2

* second stage, 6.8 um against 16.4 um. the weak pull-down widens the pulse,
* half as much again at ss_cold as at tt
xn2a n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xn2b n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xn2c n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xn2d n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xn2e n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xn2f n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xn2g n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xn2h n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=2
xp2a n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2
xp2b n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2
xp2c n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2
xp2d n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2
xp2e n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2
xp2f n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2
xp2g n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2
xp2h n2 n1 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2

* fan-out of about 2.6 into the last stage, 5.9 um against 13.2 um
xn3a n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xn3b n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xn3c n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xn3d n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xn3e n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xn3f n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xn3g n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xn3h n3 n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=2
xp3a n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2
xp3b n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2
xp3c n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2
xp3d n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2
xp3e n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2
xp3f n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2
xp3g n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2
xp3h n3 n2 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=2

* last stage, 22 um against 15 um, into the coupling capacitor in series with
* the gate, about 0.1 pF. the weaker pull-up trims the width at tt
xn4a drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xn4b drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xn4c drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xn4d drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xn4e drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xn4f drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xn4g drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xn4h drive n3 vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2
xp4a drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2
xp4b drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2
xp4c drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2
xp4d drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2
xp4e drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2
xp4f drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2
xp4g drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2
xp4h drive n3 vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=2

* coupling
* 0.6 pF against the switch gate and its 23 fF of wire, k near 0.88
xc drive out cap_cmim w=20u l=20u
* 3.3 kOhm with the gate node's 0.7 pF, 2.3 ns. the four phases' currents
* cancel at the bias while the lo runs
xr out rest vss rppd w=1u l=12.4u

* hold. the resistor's far end leaves the bias. a chain held low ties it to
* level, which the bias holds at the gate's running level just before its
* pulse, so its coupling capacitor keeps its running charge and the gate
* starts from it at the release. a chain held high ties it to its drive at
* vdd, for the switch that the held benches need on. every hold device sits
* between rail levels, and the bias carries no current on hold
xhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* on whenever the drive is low. while the lo runs the bias puts level at
* lo_bias, so this only parallels the run pair. narrow, to load the last
* stage's input as little as it can
xhold_n rest n3 level vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold_p rest hold_b drive vdd sg13_lv_pmos w=1u l=0.13u ng=1
* in series with the resistor while the lo runs, with up to 0.2 mA of gate
* current through it. wide, because the bias sits mid-rail, where neither
* half has much overdrive at ss_cold. a narrow pair rectifies the rest
* node's ripple and moved the gates' mean off the bias by 20 mV at tt and
* by -40 mV at ss_cold
xrun_n rest hold_b bias vss sg13_lv_nmos w=24u l=0.13u ng=12
xrun_p rest hold bias vdd sg13_lv_pmos w=48u l=0.13u ng=24
.ends lo_buffer
