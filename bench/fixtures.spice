* four 25 % phases, 25 ps edges from 10 to 90 %, each behind 100 ohm. every
* phase is low at the operating point, and phase 0 starts to rise at t = 0,
* as the hold is released, so each coupling capacitor starts from the charge
* that the hold gave it
.subckt lo_phases lo_0 lo_90 lo_180 lo_270 vss f_lo=2.44e9 vhi=1.2
.param period={1/f_lo} edge={25p/0.8} width={period/4-edge}
v0 s0 vss pulse(0 {vhi} 0 {edge} {edge} {width} {period})
v90 s90 vss pulse(0 {vhi} {period/4} {edge} {edge} {width} {period})
v180 s180 vss pulse(0 {vhi} {period/2} {edge} {edge} {width} {period})
v270 s270 vss pulse(0 {vhi} {3*period/4} {edge} {edge} {width} {period})
r0 s0 lo_0 100
r90 s90 lo_90 100
r180 s180 lo_180 100
r270 s270 lo_270 100
.ends lo_phases

* hold input of the LO chains, asserted for the operating point and released
* as the bench LO starts, with a 25 ps edge behind 100 ohm
.subckt lo_release hold vss vhi=1.2
v1 source vss pwl(0 {vhi} {25p/0.8} 0)
r1 source hold 100
.ends lo_release

* input of the later complex filter, on each IF output
.subckt if_load out vcm vss
xr out vcm vss rppd w=1u l=76u
xc out vss cap_cmim w=25.8u l=25.8u
.ends if_load

* common mode of the later filter
.subckt filter_cm vcm vdd vss
xr1 vdd vcm vss rppd w=1u l=76u
xr2 vcm vss vss rppd w=1u l=76u
.ends filter_cm

* the front end between its 50 ohm source and the filter's input
.subckt testbed src lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd vss
* noiseless source. ngspice 45 gives a resistor with an instance temp of T
* the thermal noise of T + 27 K, so each noise bench adds the source's
* noise at 290 K itself
rsource src rf_in 50 noisy=0
xpad rf_in vss cap_cmim w=7.3u l=7.3u
xfe rf_in lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd vss frontend
xcm vcm vdd vss filter_cm
xload_ip if_i_p vcm vss if_load
xload_in if_i_n vcm vss if_load
xload_qp if_q_p vcm vss if_load
xload_qn if_q_n vcm vss if_load
.ends testbed
