* a flat macro: the filter's strips beside a MOS, a MIM and a floating net
.subckt top VINP VINN CLK BS VDD VREF VSS
X0 VSS a/x1p a/net_7 VSS sg13_lv_nmos w=1u l=0.13u m=2 ad=0.2p as=0.2p pd=1.4u ps=1.4u
X1 VINP a/net_1 VSS rppd l=58.8u w=0.5u
X2 a/net_1 a/net_2 VSS rppd l=58.8u w=0.5u
X3 a/net_2 a/x1p VSS rppd l=58.8u w=0.5u
X4 a/x1p a/net_7 VSS rppd l=58.8u w=0.5u
X5 a/net_7 VSS VSS rppd l=58.8u w=0.5u
X6 a/x1p a/x1n cap_cmim l=70.66u w=70.66u
C0 a/net_1 VSS 3f
C1 a/net_2 CLK 0.6f
C2 a/net_1 a/float 1.2f
R0 a/float 0 1e15
.ends top
