.subckt lo_buffer in out bias hold vdd vss
* every device is split into two or four separate instances, so that their
* length errors average as in one wide device. two fingers an instance keep
* the drain area, and the power, of the unsplit devices

* first stage, twice the old one; the weak pull-up keeps the trip point low
xn1a n1 in vss vss sg13_lv_nmos w=3.8u l=0.13u ng=2
xn1b n1 in vss vss sg13_lv_nmos w=3.8u l=0.13u ng=2
xp1a n1 in vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=2
xp1b n1 in vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=2

* second stage. the weak pull-down widens the pulse, half as much again at
* ss_cold as at tt; 0.1 um per instance moves the tt gap by 0.4 ps
xn2a n2 n1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2
xn2b n2 n1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2
xp2a n2 n1 vdd vdd sg13_lv_pmos w=8.2u l=0.13u ng=2
xp2b n2 n1 vdd vdd sg13_lv_pmos w=8.2u l=0.13u ng=2

* fan-out of about 2.6 into the last stage
xn3a n3 n2 vss vss sg13_lv_nmos w=2.95u l=0.13u ng=2
xn3b n3 n2 vss vss sg13_lv_nmos w=2.95u l=0.13u ng=2
xp3a n3 n2 vdd vdd sg13_lv_pmos w=6.6u l=0.13u ng=2
xp3b n3 n2 vdd vdd sg13_lv_pmos w=6.6u l=0.13u ng=2

* last stage, into the coupling capacitor in series with the gate, about
* 0.1 pF. a tenth smaller than the first cut's for power, at 58 ps edges
* on the gate at tt. the pull-up is the weaker and trims the width at tt
xn4a drive n3 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
xn4b drive n3 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
xn4c drive n3 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
xn4d drive n3 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
xp4a drive n3 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xp4b drive n3 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xp4c drive n3 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* coupling
* 0.6 pF against the switch gate, 23 fF of wire and the hold devices, k near 0.86
xc drive out cap_cmim w=20u l=20u
* 4.3 kOhm with the gate node's 0.72 pF, 3.1 ns, settles tt within 15 ns of
* release. the four phases' currents cancel at the bias while the lo runs
xr out bias vss rppd w=1u l=16.2u

* hold
* hold inverter, minimum, it only drives the gate of xtp
xhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* the cascode keeps the hold nmos clear of the gate, which rises 0.2 V above
* vdd at ss_high_cold. 2 um holds the three low gates near 40 mV
xtc out vdd hold_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xtn hold_mid hold drive vss sg13_lv_nmos w=2u l=0.13u ng=1
* the held gate draws up to 0.2 mA from the bias through xr; 12 um keeps it
* within about 50 mV of vdd. a wider one loads the drive, 0.07 mW for 4 um
xtp drive hold_b out vdd sg13_lv_pmos w=12u l=0.13u ng=3
.ends lo_buffer
