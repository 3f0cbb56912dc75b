* tia inputs, rf node and outputs start at their common modes, which some
* mismatch samples of the extracted core need to find an operating point
.nodeset v(xbed.xfe.rf)={0.28*vdd} v(xbed.xfe.xback.xcore.bb_0)={0.28*vdd} v(xbed.xfe.xback.xcore.bb_90)={0.28*vdd}
+ v(xbed.xfe.xback.xcore.bb_180)={0.28*vdd} v(xbed.xfe.xback.xcore.bb_270)={0.28*vdd}
+ v(if_i_p)={vdd/2} v(if_i_n)={vdd/2} v(if_q_p)={vdd/2} v(if_q_n)={vdd/2}

* klu, because the extracted core's coupling capacitors leave the default
* solver factorising for most of the run
.option klu
