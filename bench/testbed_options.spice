* bias and core from the starting values of the held benches
.include bench/testbed_nodes.spice

* the chains and their coupled gates as held with every lo input low. with
* every switch off in the first newton steps the gate and the resistor's far
* end float, and one mismatch sample at ss_cold then found no operating point
.nodeset v(xbed.xfe.xback.xlo_0.n1)={vdd} v(xbed.xfe.xback.xlo_0.n2)=0 v(xbed.xfe.xback.xlo_0.n3)={vdd}
+ v(xbed.xfe.xback.xlo_0.drive)=0 v(xbed.xfe.xback.xlo_0.hold_b)=0
+ v(xbed.xfe.xback.sw_0)={0.25*vdd} v(xbed.xfe.xback.xlo_0.rest)={0.25*vdd}
.nodeset v(xbed.xfe.xback.xlo_90.n1)={vdd} v(xbed.xfe.xback.xlo_90.n2)=0 v(xbed.xfe.xback.xlo_90.n3)={vdd}
+ v(xbed.xfe.xback.xlo_90.drive)=0 v(xbed.xfe.xback.xlo_90.hold_b)=0
+ v(xbed.xfe.xback.sw_90)={0.25*vdd} v(xbed.xfe.xback.xlo_90.rest)={0.25*vdd}
.nodeset v(xbed.xfe.xback.xlo_180.n1)={vdd} v(xbed.xfe.xback.xlo_180.n2)=0 v(xbed.xfe.xback.xlo_180.n3)={vdd}
+ v(xbed.xfe.xback.xlo_180.drive)=0 v(xbed.xfe.xback.xlo_180.hold_b)=0
+ v(xbed.xfe.xback.sw_180)={0.25*vdd} v(xbed.xfe.xback.xlo_180.rest)={0.25*vdd}
.nodeset v(xbed.xfe.xback.xlo_270.n1)={vdd} v(xbed.xfe.xback.xlo_270.n2)=0 v(xbed.xfe.xback.xlo_270.n3)={vdd}
+ v(xbed.xfe.xback.xlo_270.drive)=0 v(xbed.xfe.xback.xlo_270.hold_b)=0
+ v(xbed.xfe.xback.sw_270)={0.25*vdd} v(xbed.xfe.xback.xlo_270.rest)={0.25*vdd}

* klu, because the extracted core's coupling capacitors leave the default
* solver factorising for most of the run
.option klu
