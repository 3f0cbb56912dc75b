IMPAQ LNA, S11 and noise figure with the LO held in phase 0
.include spice/coil.spice
.include spice/frontend.spice
.include bench/fixtures.spice

.param f_lo=2.44e9 band_low=2.40e9 band_high=2.48e9
.csparam f_lo={f_lo} band_low={band_low} band_high={band_high}

vsupply vdd 0 {vdd}

* lo held with phase 0 on and the chains on hold, each input behind 100 ohm
vhigh lo_high 0 {vdd}
rlo_0 lo_high lo_0 100
rlo_90 lo_90 0 100
rlo_180 lo_180 0 100
rlo_270 lo_270 0 100
rhold lo_high lo_hold 100

vrf src 0 dc 0 ac 1
xbed src lo_0 lo_90 lo_180 lo_270 lo_hold if_i_p if_i_n if_q_p if_q_n vdd 0 testbed

.include bench/testbed_nodes.spice

* held chains at their logic levels, the switch gates at the held level
.nodeset v(xbed.xfe.xback.xlo_0.n1)=0 v(xbed.xfe.xback.xlo_0.n2)={vdd} v(xbed.xfe.xback.xlo_0.n3)=0
+ v(xbed.xfe.xback.xlo_0.drive)={vdd} v(xbed.xfe.xback.xlo_0.hold_b)=0
+ v(xbed.xfe.xback.sw_0)={0.98*vdd} v(xbed.xfe.xback.xlo_0.rest)={0.98*vdd}
.nodeset v(xbed.xfe.xback.xlo_90.n1)={vdd} v(xbed.xfe.xback.xlo_90.n2)=0 v(xbed.xfe.xback.xlo_90.n3)={vdd}
+ v(xbed.xfe.xback.xlo_90.drive)=0 v(xbed.xfe.xback.xlo_90.hold_b)=0
+ v(xbed.xfe.xback.sw_90)={0.35*vdd} v(xbed.xfe.xback.xlo_90.rest)={0.35*vdd}
.nodeset v(xbed.xfe.xback.xlo_180.n1)={vdd} v(xbed.xfe.xback.xlo_180.n2)=0 v(xbed.xfe.xback.xlo_180.n3)={vdd}
+ v(xbed.xfe.xback.xlo_180.drive)=0 v(xbed.xfe.xback.xlo_180.hold_b)=0
+ v(xbed.xfe.xback.sw_180)={0.35*vdd} v(xbed.xfe.xback.xlo_180.rest)={0.35*vdd}
.nodeset v(xbed.xfe.xback.xlo_270.n1)={vdd} v(xbed.xfe.xback.xlo_270.n2)=0 v(xbed.xfe.xback.xlo_270.n3)={vdd}
+ v(xbed.xfe.xback.xlo_270.drive)=0 v(xbed.xfe.xback.xlo_270.hold_b)=0
+ v(xbed.xfe.xback.sw_270)={0.35*vdd} v(xbed.xfe.xback.xlo_270.rest)={0.35*vdd}

.control
set filetype=binary
save v(xbed.rf_in)
ac lin 81 $&band_low $&band_high

* a save list stops the noise analysis, so it is cleared first
* noise is read at the rf node, because at 2.44 GHz the ota's own output noise
* reaches the if outputs with no loop gain to hold it
delete all
noise v(xbed.xfe.rf) vrf lin 1 $&f_lo $&f_lo

* the open-circuit source is 1 V, so s11 is twice the pin voltage less one
setplot ac1
let s11_db = db(2*v(xbed.rf_in) - 1)
let s11_max = vecmax(s11_db)

* inoise is referred to the source voltage and holds the front end's noise
* alone, because the source is noiseless
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))

echo "s11_max_db = $&ac1.s11_max"
echo "nf_db = $&nf_db"
write lna.raw ac1.s11_db nf_db
.endc
.end
