* binmod_lf in the form of Magic's extraction: unit strips with inner nets, a dummy, wire capacitance
.subckt binmod_lf INP INN DACP DACN OUTP OUTN VSS
X0 INP rppd_rinp_1_r2 VSS rppd l=58.8u w=0.5u
X1 rppd_rinp_1_r2 rppd_rinp_2_r2 VSS rppd l=58.8u w=0.5u
X2 rppd_rinp_2_r2 rppd_rinp_3_r2 VSS rppd l=58.8u w=0.5u
X3 rppd_rinp_3_r2 x1p VSS rppd l=58.8u w=0.5u
X4 DACP rppd_rfbp_1_r2 VSS rppd l=58.8u w=0.5u
X5 rppd_rfbp_1_r2 rppd_rfbp_2_r2 VSS rppd l=58.8u w=0.5u
X6 rppd_rfbp_2_r2 rppd_rfbp_3_r2 VSS rppd l=58.8u w=0.5u
X7 rppd_rfbp_3_r2 x1p VSS rppd l=58.8u w=0.5u
X8 x1p rppd_rshp_1_r2 VSS rppd l=58.8u w=0.5u
X9 rppd_rshp_1_r2 VSS VSS rppd l=58.8u w=0.5u
X10 x1p rppd_r2p_1_r2 VSS rppd l=58.8u w=0.5u
X11 rppd_r2p_1_r2 rppd_r2p_2_r2 VSS rppd l=58.8u w=0.5u
X12 rppd_r2p_2_r2 rppd_r2p_3_r2 VSS rppd l=58.8u w=0.5u
X13 rppd_r2p_3_r2 OUTP VSS rppd l=58.8u w=0.5u
X14 OUTP zp VSS rppd l=58.8u w=0.5u
X15 INN rppd_rinn_1_r2 VSS rppd l=58.8u w=0.5u
X16 rppd_rinn_1_r2 rppd_rinn_2_r2 VSS rppd l=58.8u w=0.5u
X17 rppd_rinn_2_r2 rppd_rinn_3_r2 VSS rppd l=58.8u w=0.5u
X18 rppd_rinn_3_r2 x1n VSS rppd l=58.8u w=0.5u
X19 DACN rppd_rfbn_1_r2 VSS rppd l=58.8u w=0.5u
X20 rppd_rfbn_1_r2 rppd_rfbn_2_r2 VSS rppd l=58.8u w=0.5u
X21 rppd_rfbn_2_r2 rppd_rfbn_3_r2 VSS rppd l=58.8u w=0.5u
X22 rppd_rfbn_3_r2 x1n VSS rppd l=58.8u w=0.5u
X23 x1n rppd_rshn_1_r2 VSS rppd l=58.8u w=0.5u
X24 rppd_rshn_1_r2 VSS VSS rppd l=58.8u w=0.5u
X25 x1n rppd_r2n_1_r2 VSS rppd l=58.8u w=0.5u
X26 rppd_r2n_1_r2 rppd_r2n_2_r2 VSS rppd l=58.8u w=0.5u
X27 rppd_r2n_2_r2 rppd_r2n_3_r2 VSS rppd l=58.8u w=0.5u
X28 rppd_r2n_3_r2 OUTN VSS rppd l=58.8u w=0.5u
X29 OUTN zn VSS rppd l=58.8u w=0.5u
X30 VSS VSS VSS rppd l=58.8u w=0.5u
X31 x1p x1n cap_cmim l=70.66u w=70.66u
X32 x1n x1p cap_cmim l=70.66u w=70.66u
X33 zp zn cap_cmim l=70.66u w=70.66u
X34 zn zp cap_cmim l=70.66u w=70.66u
Cw0 x1p VSS 2.1e-13
Cw1 x1n VSS 2.1e-13
Cw2 zp VSS 2.0e-13
Cw3 zn VSS 2.0e-13
Cw4 x1p DACP 3.0e-16
Cw5 x1p OUTP 1.5e-16
Cw6 rppd_rinp_2_r2 VSS 1.0e-15
Cw7 rppd_rinn_2_r2 VSS 1.0e-15
Cw8 rppd_r2p_1_r2 rppd_rinp_1_r2 5e-17
Cw9 x1p x1n 4e-16
Cw10 INP VSS 3.4e-15
Cw11 OUTN VSS 8f
.ends binmod_lf
