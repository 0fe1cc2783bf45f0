* binmod_lf with a capacitor that has lost its value
.subckt binmod_lf INP INN DACP DACN OUTP OUTN VSS
X0 INP net_1 VSS rppd l=58.8u w=0.5u
X1 net_1 x1p VSS rppd l=58.8u w=0.5u
Cw0 net_1 VSS 1.0e-15
Cw1 net_1 x1p 0.3e-1Sf
.ends binmod_lf
