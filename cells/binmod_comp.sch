v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OAI21 comparator. OAIP = !((INP + OAIN) CLK), OAIN = !((INN + OAIP) CLK), NAND reset latch behind two buffers.} -300 -460 0 0 0.4 0.4 {}
T {The higher input wins the low OAI output, so LP goes high when INP is above INN.} -300 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=CLK}
C {opin.sym} 1300 -420 0 0 {name=p8 lab=OAIP}
C {opin.sym} 1300 -390 0 0 {name=p9 lab=OAIN}
C {opin.sym} 1300 -360 0 0 {name=p4 lab=LP}
C {opin.sym} 1300 -330 0 0 {name=p5 lab=LN}
C {opin.sym} 1300 -240 0 0 {name=p10 lab=DONE}
C {iopin.sym} 1300 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1300 -270 0 0 {name=p7 lab=VSS}
T {P side. Every width here is 18 times the first cut's, lengths unchanged, so that comp_noise with the source resistance stays under 200 uV at ss_1v08_m40 (175 uV at 18, 189 uV at 17).} -100 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.5u w=108u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 -190 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=mp}
T {input PMOS, 54 um2 for the offset budget. ng even for the ABBA halves.} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.25u w=54u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=OAIN}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=mp}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=OAIP}
T {cross-coupled PMOS, sets the regeneration speed at ss and its offset share} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 220 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l12 lab=OAIP}
T {precharge} 240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=1u w=144u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=sp}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l16 lab=VSS}
T {input NMOS. Subthreshold at 0.30 V but it carries most of the input gain, so wide for gm and long for matching. ng even for the ABBA halves.} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M5 l=2.5u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l17 lab=OAIN}
C {lab_pin.sym} 220 30 0 1 {name=l18 lab=sp}
C {lab_pin.sym} 220 60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l20 lab=VSS}
T {cross-coupled NMOS, long and narrow (W/L a sixtieth of M1's) so its mismatch stays small at the input} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=M6 l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 180 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 120 150 0 1 {name=l22 lab=OAIP}
C {lab_pin.sym} 120 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 210 0 1 {name=l24 lab=sp}
T {Evaluate switch, above the input and cross-coupled NMOS so that M5 holds sp at VSS through the reset phase. Below them, sp charged in subthreshold and kept 9 mV of the last decision.} 140 220 0 0 0.2 0.2 {}
T {N side, mirror of the P side} 500 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M7 l=0.5u w=108u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 620 -190 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -160 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -130 0 1 {name=l28 lab=mn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M8 l=0.25u w=54u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l29 lab=OAIP}
C {lab_pin.sym} 620 -90 0 1 {name=l30 lab=mn}
C {lab_pin.sym} 620 -60 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l32 lab=OAIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M9 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 820 -90 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l36 lab=OAIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M10 l=1u w=144u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=sn}
C {lab_pin.sym} 620 60 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M11 l=2.5u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l41 lab=OAIP}
C {lab_pin.sym} 820 30 0 1 {name=l42 lab=sn}
C {lab_pin.sym} 820 60 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 90 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=M12 l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 180 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 720 150 0 1 {name=l46 lab=OAIN}
C {lab_pin.sym} 720 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 210 0 1 {name=l48 lab=sn}
T {Buffers. The latch loads its inputs differently in its two states, which fed back into OAIP and OAIN as 30 mV of hysteresis, so two inverters keep it off the OAI outputs.} -100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.4u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=OAIP}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l52 lab=outp_b}
T {Weak, long PMOS and strong NMOS. The threshold sits well below the 0.55 to 0.75 V where the pair balances, so the buffer stays put until the pair has decided} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M14 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l53 lab=OAIP}
C {lab_pin.sym} 20 470 0 1 {name=l54 lab=outp_b}
C {lab_pin.sym} 20 500 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M15 l=0.13u w=10.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l57 lab=outp_b}
C {lab_pin.sym} 220 370 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 220 430 0 1 {name=l60 lab=setn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M16 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l61 lab=outp_b}
C {lab_pin.sym} 220 470 0 1 {name=l62 lab=setn}
C {lab_pin.sym} 220 500 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 530 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M17 l=0.4u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l65 lab=OAIN}
C {lab_pin.sym} 620 370 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 620 430 0 1 {name=l68 lab=outn_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M18 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l69 lab=OAIN}
C {lab_pin.sym} 620 470 0 1 {name=l70 lab=outn_b}
C {lab_pin.sym} 620 500 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M19 l=0.13u w=10.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l73 lab=outn_b}
C {lab_pin.sym} 820 370 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 820 430 0 1 {name=l76 lab=resetn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M20 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l77 lab=outn_b}
C {lab_pin.sym} 820 470 0 1 {name=l78 lab=resetn}
C {lab_pin.sym} 820 500 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 530 0 1 {name=l80 lab=VSS}
T {NAND latch, LP = !(setn LN) and LN = !(resetn LP). The NMOS on setn or resetn sits at the bottom of each stack, where its source is always on VSS.} -100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M21 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l81 lab=setn}
C {lab_pin.sym} 20 690 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l84 lab=LP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M22 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l85 lab=LN}
C {lab_pin.sym} 220 690 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 220 750 0 1 {name=l88 lab=LP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=M23 l=0.13u w=10.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 840 0 0 {name=l89 lab=LN}
C {lab_pin.sym} 120 810 0 1 {name=l90 lab=LP}
C {lab_pin.sym} 120 840 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 120 870 0 1 {name=l92 lab=latp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 940 0 0 {name=M24 l=0.13u w=10.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 940 0 0 {name=l93 lab=setn}
C {lab_pin.sym} 120 910 0 1 {name=l94 lab=latp}
C {lab_pin.sym} 120 940 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 120 970 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=M25 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 720 0 0 {name=l97 lab=resetn}
C {lab_pin.sym} 620 690 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 620 720 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l100 lab=LN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=M26 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l101 lab=LP}
C {lab_pin.sym} 820 690 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 820 720 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 820 750 0 1 {name=l104 lab=LN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 840 0 0 {name=M27 l=0.13u w=10.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 840 0 0 {name=l105 lab=LP}
C {lab_pin.sym} 720 810 0 1 {name=l106 lab=LN}
C {lab_pin.sym} 720 840 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 720 870 0 1 {name=l108 lab=latn}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 940 0 0 {name=M28 l=0.13u w=10.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 940 0 0 {name=l109 lab=resetn}
C {lab_pin.sym} 720 910 0 1 {name=l110 lab=latn}
C {lab_pin.sym} 720 940 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 720 970 0 1 {name=l112 lab=VSS}
T {Done. DONE = !setn resetn !LN + !resetn setn !LP, one OAI333 gate. It rises only once one set input is low, the other high and the latch holds that side, so the common-mode fall at the start of evaluation, with both set inputs low, cannot raise it.} -100 1060 0 0 0.2 0.2 {}
T {Small devices, to load the buffers and the latch lightly. The input that changes last sits next to DONE in each stack.} -100 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1180 0 0 {name=l113 lab=outn_b}
C {lab_pin.sym} 20 1150 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 20 1180 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 20 1210 0 1 {name=l116 lab=set_stack1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l117 lab=setn}
C {lab_pin.sym} 20 1250 0 1 {name=l118 lab=set_stack1}
C {lab_pin.sym} 20 1280 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 20 1310 0 1 {name=l120 lab=set_stack2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1380 0 0 {name=l121 lab=LN}
C {lab_pin.sym} 20 1350 0 1 {name=l122 lab=set_stack2}
C {lab_pin.sym} 20 1380 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1410 0 1 {name=l124 lab=DONE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1180 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1180 0 0 {name=l125 lab=outp_b}
C {lab_pin.sym} 620 1150 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 620 1180 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 620 1210 0 1 {name=l128 lab=reset_stack1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1280 0 0 {name=M33 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1280 0 0 {name=l129 lab=resetn}
C {lab_pin.sym} 620 1250 0 1 {name=l130 lab=reset_stack1}
C {lab_pin.sym} 620 1280 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 620 1310 0 1 {name=l132 lab=reset_stack2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1380 0 0 {name=M34 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1380 0 0 {name=l133 lab=LP}
C {lab_pin.sym} 620 1350 0 1 {name=l134 lab=reset_stack2}
C {lab_pin.sym} 620 1380 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 620 1410 0 1 {name=l136 lab=DONE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l137 lab=setn}
C {lab_pin.sym} 20 1470 0 1 {name=l138 lab=DONE}
C {lab_pin.sym} 20 1500 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 1530 0 1 {name=l140 lab=done_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l141 lab=outn_b}
C {lab_pin.sym} 220 1470 0 1 {name=l142 lab=DONE}
C {lab_pin.sym} 220 1500 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 220 1530 0 1 {name=l144 lab=done_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l145 lab=LN}
C {lab_pin.sym} 420 1470 0 1 {name=l146 lab=DONE}
C {lab_pin.sym} 420 1500 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 420 1530 0 1 {name=l148 lab=done_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l149 lab=resetn}
C {lab_pin.sym} 20 1570 0 1 {name=l150 lab=done_low}
C {lab_pin.sym} 20 1600 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1630 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1600 0 0 {name=l153 lab=outp_b}
C {lab_pin.sym} 220 1570 0 1 {name=l154 lab=done_low}
C {lab_pin.sym} 220 1600 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 220 1630 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1600 0 0 {name=l157 lab=LP}
C {lab_pin.sym} 420 1570 0 1 {name=l158 lab=done_low}
C {lab_pin.sym} 420 1600 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 420 1630 0 1 {name=l160 lab=VSS}
