.subckt inductor A B VEE l=1n
* R = 2*pi*5e9*l/10 sets Q = 10 at 5 GHz. It is flat with frequency, so it is
* also the DC resistance that the bias current sees.
L1 A MID {l}
R1 MID B {3.14159265e9*l}

* 5 fF per nH at each end
C1 A VEE {5e-6*l}
C2 B VEE {5e-6*l}
.ends inductor
