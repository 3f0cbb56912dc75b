* tia inputs, rf node and outputs start at their common modes, which some
* mismatch samples of the extracted core need to find an operating point
.nodeset v(xbed.xfe.rf)={0.28*vdd} v(xbed.xfe.xback.xcore.bb_0)={0.28*vdd} v(xbed.xfe.xback.xcore.bb_90)={0.28*vdd}
+ v(xbed.xfe.xback.xcore.bb_180)={0.28*vdd} v(xbed.xfe.xback.xcore.bb_270)={0.28*vdd}
+ v(if_i_p)={vdd/2} v(if_i_n)={vdd/2} v(if_q_p)={vdd/2} v(if_q_n)={vdd/2}

* the coupled gates and their bias resistors start near their held level,
* every phase low. with every switch off in the first newton steps the gate
* and the resistor's far end float, and one mismatch sample at ss_cold then
* found no operating point
.nodeset v(xbed.xfe.xback.sw_0)={0.2*vdd} v(xbed.xfe.xback.sw_90)={0.2*vdd}
+ v(xbed.xfe.xback.sw_180)={0.2*vdd} v(xbed.xfe.xback.sw_270)={0.2*vdd}
+ v(xbed.xfe.xback.xlo_0.rest)={0.2*vdd} v(xbed.xfe.xback.xlo_90.rest)={0.2*vdd}
+ v(xbed.xfe.xback.xlo_180.rest)={0.2*vdd} v(xbed.xfe.xback.xlo_270.rest)={0.2*vdd}

* klu, because the extracted core's coupling capacitors leave the default
* solver factorising for most of the run
.option klu
