* two strips that close a loop through inner nets, beside a chain that would reduce
.subckt binmod_lf INP INN DACP DACN OUTP OUTN VSS
X0 INP net_1 VSS rppd l=58.8u w=0.5u
X1 net_1 x1p VSS rppd l=58.8u w=0.5u
X2 net_a net_b VSS rppd l=58.8u w=0.5u
X3 net_b net_a VSS rppd l=58.8u w=0.5u
Cw0 net_a VSS 1f
.ends binmod_lf
