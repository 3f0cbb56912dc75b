.subckt coil a b l=1n q=10 f0=2.44e9
l1 a mid {l}
r1 mid b {6.283185307179586*f0*l/q}
.ends coil
