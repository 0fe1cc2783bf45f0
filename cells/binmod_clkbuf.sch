v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer. CKE is a short evaluate pulse on each CLK rise, CKE = CLK AND NOT(CLK delayed) AND armed, and DONE clears armed. CKL is the inverse of CLK for the flip-flop.} -300 -380 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -170 0 0 {name=p6 lab=DONE}
C {opin.sym} 1300 -200 0 0 {name=p4 lab=CKE}
C {opin.sym} 1300 -170 0 0 {name=p5 lab=CKL}
C {iopin.sym} -300 -280 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -250 0 1 {name=p2 lab=VSS}
T {input stage, light load on the clock pin} -120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -40 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -40 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -80 -70 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -40 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -10 0 1 {name=l4 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} -80 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 90 0 1 {name=l8 lab=VSS}
T {buffered CLK for the NAND and CKL} 80 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -40 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 120 -70 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 120 -40 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 120 -10 0 1 {name=l12 lab=clkd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 120 30 0 1 {name=l14 lab=clkd}
C {lab_pin.sym} 120 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 90 0 1 {name=l16 lab=VSS}
T {flip-flop clock, rises at CLK fall} 280 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=l17 lab=clkd}
C {lab_pin.sym} 320 -70 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 320 -40 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -10 0 1 {name=l20 lab=CKL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l21 lab=clkd}
C {lab_pin.sym} 320 30 0 1 {name=l22 lab=CKL}
C {lab_pin.sym} 320 60 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l24 lab=VSS}
T {Pulse delay. The long, narrow PMOS charges dly and the MOS capacitor M9 slowly after CLK rises, and the NMOS discharges it fast after CLK falls, so the delay line is ready well before the next rise. Long devices so that the pulse tracks the comparator over the process corners.} -120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=M7 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 300 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} -80 270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -80 300 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -80 330 0 1 {name=l28 lab=dly}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 400 0 0 {name=l29 lab=clkb}
C {lab_pin.sym} -80 370 0 1 {name=l30 lab=dly}
C {lab_pin.sym} -80 400 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -80 430 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l33 lab=dly}
C {lab_pin.sym} 120 370 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 430 0 1 {name=l36 lab=VSS}
T {MOS capacitor} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=dly}
C {lab_pin.sym} 320 270 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 320 300 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 320 330 0 1 {name=l40 lab=dlyb}
T {sharpens the slow dly edge} 340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l41 lab=dly}
C {lab_pin.sym} 320 370 0 1 {name=l42 lab=dlyb}
C {lab_pin.sym} 320 400 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 430 0 1 {name=l44 lab=VSS}
T {NAND of CLK, NOT(CLK delayed) and armed} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l45 lab=clkd}
C {lab_pin.sym} 520 270 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 520 300 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 520 330 0 1 {name=l48 lab=ckeb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l49 lab=dlyb}
C {lab_pin.sym} 720 270 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 720 300 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 720 330 0 1 {name=l52 lab=ckeb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l53 lab=clkd}
C {lab_pin.sym} 620 370 0 1 {name=l54 lab=ckeb}
C {lab_pin.sym} 620 400 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l56 lab=nand_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M15 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l57 lab=dlyb}
C {lab_pin.sym} 620 470 0 1 {name=l58 lab=nand_mid}
C {lab_pin.sym} 620 500 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l60 lab=nand_low}
T {CKE driver, sized for the comparator's precharge PMOS and evaluate NMOS gates (108 um at 0.13 um)} 880 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M16 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l61 lab=ckeb}
C {lab_pin.sym} 920 270 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 920 300 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 920 330 0 1 {name=l64 lab=CKE}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l65 lab=ckeb}
C {lab_pin.sym} 920 370 0 1 {name=l66 lab=CKE}
C {lab_pin.sym} 920 400 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 920 430 0 1 {name=l68 lab=VSS}
T {third NAND input} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 660 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 660 0 0 {name=l69 lab=armed}
C {lab_pin.sym} 520 630 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 520 660 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 520 690 0 1 {name=l72 lab=ckeb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=M19 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 760 0 0 {name=l73 lab=armed}
C {lab_pin.sym} 620 730 0 1 {name=l74 lab=nand_low}
C {lab_pin.sym} 620 760 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 790 0 1 {name=l76 lab=VSS}
T {Arming latch, two NOR2. CLK low sets armed, DONE clears it, so CKE ends a few gate delays after the decision and cannot rise again when the precharge takes DONE low. CLK low at power-up arms it.} -120 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 980 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 980 0 0 {name=l77 lab=DONE}
C {lab_pin.sym} -80 950 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} -80 980 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -80 1010 0 1 {name=l80 lab=armed_pullup}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1080 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1080 0 0 {name=l81 lab=disarmed}
C {lab_pin.sym} -80 1050 0 1 {name=l82 lab=armed_pullup}
C {lab_pin.sym} -80 1080 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} -80 1110 0 1 {name=l84 lab=armed}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1180 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1180 0 0 {name=l85 lab=DONE}
C {lab_pin.sym} -80 1150 0 1 {name=l86 lab=armed}
C {lab_pin.sym} -80 1180 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -80 1210 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1180 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1180 0 0 {name=l89 lab=disarmed}
C {lab_pin.sym} 120 1150 0 1 {name=l90 lab=armed}
C {lab_pin.sym} 120 1180 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 120 1210 0 1 {name=l92 lab=VSS}
T {DONE pulls armed down through the wide NMOS, the path that ends the pulse} 140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 980 0 0 {name=l93 lab=clkb}
C {lab_pin.sym} 320 950 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 320 980 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 320 1010 0 1 {name=l96 lab=disarmed_pullup}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1080 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1080 0 0 {name=l97 lab=armed}
C {lab_pin.sym} 320 1050 0 1 {name=l98 lab=disarmed_pullup}
C {lab_pin.sym} 320 1080 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 320 1110 0 1 {name=l100 lab=disarmed}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1180 0 0 {name=l101 lab=clkb}
C {lab_pin.sym} 320 1150 0 1 {name=l102 lab=disarmed}
C {lab_pin.sym} 320 1180 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 1210 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1180 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1180 0 0 {name=l105 lab=armed}
C {lab_pin.sym} 520 1150 0 1 {name=l106 lab=disarmed}
C {lab_pin.sym} 520 1180 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 520 1210 0 1 {name=l108 lab=VSS}
