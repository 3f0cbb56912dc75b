IMPAQ zero-IF gain over supply and temperature
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 rf_amp=2m first=250n segment=150n measure=64 points=5

vsupply vdd 0 {vdd}
vphase phase 0 pwl(0 0 {first} 0 {first+1p} 90 {first+segment} 90 {first+segment+1p} 180)
brf src 0 v={rf_amp}*cos(2*pi*f_lo*time + v(phase)*pi/180)
xlo lo_0 lo_90 lo_180 lo_270 0 lo_phases f_lo={f_lo} vhi={vdd}
xbed src lo_0 lo_90 lo_180 lo_270 if_i_p if_i_n if_q_p if_q_n vdd 0 testbed

* start the RF node at the TIA input common mode, which the switches hold once
* the LO runs, so the first settling is short
.ic v(xbed.xfe.rf)={0.28*vdd}

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
.tran 20p {first+2*segment}

.control
set filetype=binary
* nominal, then the four ends of the supply and temperature ranges
set supplies = ( 1.2 1.08 1.08 1.32 1.32 )
set temperatures = ( 27 -40 105 -40 105 )
let point = 1
while point <= 5
  alterparam vdd = $supplies[$&point]
  reset
  option temp = $temperatures[$&point]
  run
  let if_i = v(if_i_p) - v(if_i_n)
  let if_q = v(if_q_p) - v(if_q_n)
  write gain_pvt_{$&point}.raw if_i if_q
  let point = point + 1
end
.endc
.end
