* binmod_lf cut off at the end, in the middle of a capacitor line
.subckt binmod_lf INP INN DACP DACN OUTP OUTN VSS
X0 INP net_1 VSS rppd l=58.8u w=0.5u
X1 net_1 x1p VSS rppd l=58.8u w=0.5u
Cw0 net_1 VSS 1.0e-1
Cw1 net_1 x1p
