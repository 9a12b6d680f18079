* pi section with one of each passive, for the listing reader
.param unit = 1n
.model mimtest c (cj=2e-15 cjsw=50e-18)
.subckt pi IN OUT VEE lser=2n
Cin IN VEE 150f
Lser IN MID {lser}
Rser MID OUT r={3*4*unit/1n}
Cout OUT VEE c={2*75f} m=2
Cmim OUT VEE mimtest l=10 w=20
.ends pi
