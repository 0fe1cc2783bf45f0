v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retiming flip-flop, transmission-gate master and slave, Q takes D on the rising edge of CLK.} -300 -460 0 0 0.4 0.4 {}
T {At the top level CLK is CKL, so the flip-flop samples LP on the falling edge of the modulator clock.} -300 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=CLK}
C {opin.sym} 1300 -360 0 0 {name=p3 lab=Q}
C {opin.sym} 1300 -330 0 0 {name=p4 lab=QB}
C {iopin.sym} 1300 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1300 -270 0 0 {name=p6 lab=VSS}
T {Local clock phases. The master sits at one end of the core and the slave at the other, so ckn, ckp and the master output m2 each carry 55 to 80 fF of wire on the extracted core. The clock inverters, the master output inverter and the slave gate are four times the first cut, because with minimum devices a one reached the DAC 0.43 ns later than a zero at ss_1v08_m40.} -100 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -190 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 220 -190 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -130 0 1 {name=l12 lab=ckp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 220 -90 0 1 {name=l14 lab=ckp}
C {lab_pin.sym} 220 -60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l16 lab=VSS}
T {master, open while CLK is low} -100 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l17 lab=ckn}
C {lab_pin.sym} 20 110 0 1 {name=l18 lab=D}
C {lab_pin.sym} 20 140 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l20 lab=m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l21 lab=ckp}
C {lab_pin.sym} 20 210 0 1 {name=l22 lab=D}
C {lab_pin.sym} 20 240 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=M7 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 220 110 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 220 140 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 170 0 1 {name=l28 lab=m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 220 210 0 1 {name=l30 lab=m2}
C {lab_pin.sym} 220 240 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 270 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l33 lab=m2}
C {lab_pin.sym} 420 110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 420 140 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 420 170 0 1 {name=l36 lab=m3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l37 lab=m2}
C {lab_pin.sym} 420 210 0 1 {name=l38 lab=m3}
C {lab_pin.sym} 420 240 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 270 0 1 {name=l40 lab=VSS}
T {keeper, closed while CLK is high} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l41 lab=ckp}
C {lab_pin.sym} 620 110 0 1 {name=l42 lab=m3}
C {lab_pin.sym} 620 140 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 170 0 1 {name=l44 lab=m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 240 0 0 {name=l45 lab=ckn}
C {lab_pin.sym} 620 210 0 1 {name=l46 lab=m3}
C {lab_pin.sym} 620 240 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 620 270 0 1 {name=l48 lab=m1}
T {slave, open while CLK is high} -100 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 20 410 0 1 {name=l50 lab=m2}
C {lab_pin.sym} 20 440 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l52 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l53 lab=ckn}
C {lab_pin.sym} 20 510 0 1 {name=l54 lab=m2}
C {lab_pin.sym} 20 540 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=l56 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 440 0 0 {name=l57 lab=s1}
C {lab_pin.sym} 220 410 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 220 440 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 220 470 0 1 {name=l60 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 540 0 0 {name=l61 lab=s1}
C {lab_pin.sym} 220 510 0 1 {name=l62 lab=s2}
C {lab_pin.sym} 220 540 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 570 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=l65 lab=s2}
C {lab_pin.sym} 420 410 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 420 440 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 420 470 0 1 {name=l68 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 540 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 420 510 0 1 {name=l70 lab=s3}
C {lab_pin.sym} 420 540 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 570 0 1 {name=l72 lab=VSS}
T {keeper, closed while CLK is low} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=l73 lab=ckn}
C {lab_pin.sym} 620 410 0 1 {name=l74 lab=s3}
C {lab_pin.sym} 620 440 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 470 0 1 {name=l76 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 540 0 0 {name=l77 lab=ckp}
C {lab_pin.sym} 620 510 0 1 {name=l78 lab=s3}
C {lab_pin.sym} 620 540 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 620 570 0 1 {name=l80 lab=s1}
T {Output drivers for the DAC pre-drivers and the BS pin. QB comes one stage after Q, about 30 ps, well inside the DAC's 1 ns skew budget.} -100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 20 730 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 20 760 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 790 0 1 {name=l84 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 860 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 20 830 0 1 {name=l86 lab=Q}
C {lab_pin.sym} 20 860 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 890 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 760 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 220 730 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 220 760 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 220 790 0 1 {name=l92 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 860 0 0 {name=l93 lab=s2}
C {lab_pin.sym} 220 830 0 1 {name=l94 lab=QB}
C {lab_pin.sym} 220 860 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 220 890 0 1 {name=l96 lab=VSS}
