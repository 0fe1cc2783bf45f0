v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switch matrix: one level of 16 transmission gates and a break-before-make decoder} -300 -460 0 0 0.4 0.4 {}
T {SEL = k selects channel k. CHOP = 0: VINkP to INP, VINkN to INN. CHOP = 1: crossed.} -300 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=VIN0P}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=VIN0N}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=VIN1P}
C {ipin.sym} -300 -270 0 0 {name=p4 lab=VIN1N}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=VIN2P}
C {ipin.sym} -300 -210 0 0 {name=p6 lab=VIN2N}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=VIN3P}
C {ipin.sym} -300 -150 0 0 {name=p8 lab=VIN3N}
C {ipin.sym} -300 -120 0 0 {name=p9 lab=SEL0}
C {ipin.sym} -300 -90 0 0 {name=p10 lab=SEL1}
C {ipin.sym} -300 -60 0 0 {name=p11 lab=CHOP}
C {opin.sym} 600 -360 0 0 {name=p12 lab=INP}
C {opin.sym} 600 -330 0 0 {name=p13 lab=INN}
C {iopin.sym} 600 -280 0 1 {name=p14 lab=VDD}
C {iopin.sym} 600 -250 0 1 {name=p15 lab=VSS}
T {channel 0} -300 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M1 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 200 0 0 {name=l1 lab=en0s}
C {lab_pin.sym} -280 170 0 1 {name=l2 lab=INP}
C {lab_pin.sym} -280 200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 230 0 1 {name=l4 lab=VIN0P}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 320 0 0 {name=M2 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 320 0 0 {name=l5 lab=en0s_b}
C {lab_pin.sym} -280 290 0 1 {name=l6 lab=VIN0P}
C {lab_pin.sym} -280 320 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -280 350 0 1 {name=l8 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M3 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l9 lab=en0x}
C {lab_pin.sym} -80 170 0 1 {name=l10 lab=INN}
C {lab_pin.sym} -80 200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -80 230 0 1 {name=l12 lab=VIN0P}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 320 0 0 {name=M4 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 320 0 0 {name=l13 lab=en0x_b}
C {lab_pin.sym} -80 290 0 1 {name=l14 lab=VIN0P}
C {lab_pin.sym} -80 320 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -80 350 0 1 {name=l16 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M5 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l17 lab=en0x}
C {lab_pin.sym} 120 170 0 1 {name=l18 lab=INP}
C {lab_pin.sym} 120 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=l20 lab=VIN0N}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=M6 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 320 0 0 {name=l21 lab=en0x_b}
C {lab_pin.sym} 120 290 0 1 {name=l22 lab=VIN0N}
C {lab_pin.sym} 120 320 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 120 350 0 1 {name=l24 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l25 lab=en0s}
C {lab_pin.sym} 320 170 0 1 {name=l26 lab=INN}
C {lab_pin.sym} 320 200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=VIN0N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M8 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l29 lab=en0s_b}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=VIN0N}
C {lab_pin.sym} 320 320 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 320 350 0 1 {name=l32 lab=INN}
T {Ron peaks near 0.6 V, worst at ss_1v08_m40. L 0.35 um is lowest there} -300 400 0 0 0.2 0.2 {}
T {(one gate, hand scan: 448, 431, 431 ohm at L 0.3, 0.35, 0.4 um)} -300 425 0 0 0.2 0.2 {}
T {and leaks less than 0.13 um above VDD. 32/64 um: 4 um fingers, ng 8 and 16} -300 450 0 0 0.2 0.2 {}
T {channel 1} 600 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=en1s}
C {lab_pin.sym} 620 170 0 1 {name=l34 lab=INP}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l36 lab=VIN1P}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=M10 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 320 0 0 {name=l37 lab=en1s_b}
C {lab_pin.sym} 620 290 0 1 {name=l38 lab=VIN1P}
C {lab_pin.sym} 620 320 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 350 0 1 {name=l40 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l41 lab=en1x}
C {lab_pin.sym} 820 170 0 1 {name=l42 lab=INN}
C {lab_pin.sym} 820 200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l44 lab=VIN1P}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M12 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 320 0 0 {name=l45 lab=en1x_b}
C {lab_pin.sym} 820 290 0 1 {name=l46 lab=VIN1P}
C {lab_pin.sym} 820 320 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 820 350 0 1 {name=l48 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l49 lab=en1x}
C {lab_pin.sym} 1020 170 0 1 {name=l50 lab=INP}
C {lab_pin.sym} 1020 200 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l52 lab=VIN1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=M14 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l53 lab=en1x_b}
C {lab_pin.sym} 1020 290 0 1 {name=l54 lab=VIN1N}
C {lab_pin.sym} 1020 320 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 350 0 1 {name=l56 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M15 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l57 lab=en1s}
C {lab_pin.sym} 1220 170 0 1 {name=l58 lab=INN}
C {lab_pin.sym} 1220 200 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l60 lab=VIN1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M16 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 320 0 0 {name=l61 lab=en1s_b}
C {lab_pin.sym} 1220 290 0 1 {name=l62 lab=VIN1N}
C {lab_pin.sym} 1220 320 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 350 0 1 {name=l64 lab=INN}
T {same sizes as channel 0} 600 400 0 0 0.2 0.2 {}
T {channel 2} 1500 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M17 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l65 lab=en2s}
C {lab_pin.sym} 1520 170 0 1 {name=l66 lab=INP}
C {lab_pin.sym} 1520 200 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 230 0 1 {name=l68 lab=VIN2P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=M18 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 320 0 0 {name=l69 lab=en2s_b}
C {lab_pin.sym} 1520 290 0 1 {name=l70 lab=VIN2P}
C {lab_pin.sym} 1520 320 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 350 0 1 {name=l72 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M19 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l73 lab=en2x}
C {lab_pin.sym} 1720 170 0 1 {name=l74 lab=INN}
C {lab_pin.sym} 1720 200 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1720 230 0 1 {name=l76 lab=VIN2P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 320 0 0 {name=M20 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 320 0 0 {name=l77 lab=en2x_b}
C {lab_pin.sym} 1720 290 0 1 {name=l78 lab=VIN2P}
C {lab_pin.sym} 1720 320 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1720 350 0 1 {name=l80 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M21 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l81 lab=en2x}
C {lab_pin.sym} 1920 170 0 1 {name=l82 lab=INP}
C {lab_pin.sym} 1920 200 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1920 230 0 1 {name=l84 lab=VIN2N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 320 0 0 {name=M22 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 320 0 0 {name=l85 lab=en2x_b}
C {lab_pin.sym} 1920 290 0 1 {name=l86 lab=VIN2N}
C {lab_pin.sym} 1920 320 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1920 350 0 1 {name=l88 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M23 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l89 lab=en2s}
C {lab_pin.sym} 2120 170 0 1 {name=l90 lab=INN}
C {lab_pin.sym} 2120 200 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 230 0 1 {name=l92 lab=VIN2N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=M24 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l93 lab=en2s_b}
C {lab_pin.sym} 2120 290 0 1 {name=l94 lab=VIN2N}
C {lab_pin.sym} 2120 320 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2120 350 0 1 {name=l96 lab=INN}
T {same sizes as channel 0} 1500 400 0 0 0.2 0.2 {}
T {channel 3} 2400 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M25 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l97 lab=en3s}
C {lab_pin.sym} 2420 170 0 1 {name=l98 lab=INP}
C {lab_pin.sym} 2420 200 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 230 0 1 {name=l100 lab=VIN3P}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=M26 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 320 0 0 {name=l101 lab=en3s_b}
C {lab_pin.sym} 2420 290 0 1 {name=l102 lab=VIN3P}
C {lab_pin.sym} 2420 320 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2420 350 0 1 {name=l104 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M27 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 200 0 0 {name=l105 lab=en3x}
C {lab_pin.sym} 2620 170 0 1 {name=l106 lab=INN}
C {lab_pin.sym} 2620 200 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2620 230 0 1 {name=l108 lab=VIN3P}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=M28 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 320 0 0 {name=l109 lab=en3x_b}
C {lab_pin.sym} 2620 290 0 1 {name=l110 lab=VIN3P}
C {lab_pin.sym} 2620 320 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2620 350 0 1 {name=l112 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M29 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 200 0 0 {name=l113 lab=en3x}
C {lab_pin.sym} 2820 170 0 1 {name=l114 lab=INP}
C {lab_pin.sym} 2820 200 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2820 230 0 1 {name=l116 lab=VIN3N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 320 0 0 {name=M30 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 320 0 0 {name=l117 lab=en3x_b}
C {lab_pin.sym} 2820 290 0 1 {name=l118 lab=VIN3N}
C {lab_pin.sym} 2820 320 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2820 350 0 1 {name=l120 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M31 l=0.35u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l121 lab=en3s}
C {lab_pin.sym} 3020 170 0 1 {name=l122 lab=INN}
C {lab_pin.sym} 3020 200 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3020 230 0 1 {name=l124 lab=VIN3N}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 320 0 0 {name=M32 l=0.35u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 320 0 0 {name=l125 lab=en3s_b}
C {lab_pin.sym} 3020 290 0 1 {name=l126 lab=VIN3N}
C {lab_pin.sym} 3020 320 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3020 350 0 1 {name=l128 lab=INN}
T {same sizes as channel 0} 2400 400 0 0 0.2 0.2 {}
T {Decoder. Each NAND3 drives its gates' PMOS, its inverter their NMOS.} -300 600 0 0 0.3 0.3 {}
T {Break-before-make: strong pull-up on enk_b and pull-down on enk, weak stack and long PMOS} -300 640 0 0 0.2 0.2 {}
T {the other way, so a gate turns off in about 1 ns and the next turns on tens of ns later} -300 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 780 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 780 0 0 {name=l129 lab=SEL0}
C {lab_pin.sym} -280 750 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} -280 780 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} -280 810 0 1 {name=l132 lab=sel0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 900 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 900 0 0 {name=l133 lab=SEL0}
C {lab_pin.sym} -280 870 0 1 {name=l134 lab=sel0_b}
C {lab_pin.sym} -280 900 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} -280 930 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 780 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 780 0 0 {name=l137 lab=SEL1}
C {lab_pin.sym} -80 750 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} -80 780 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} -80 810 0 1 {name=l140 lab=sel1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 900 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 900 0 0 {name=l141 lab=SEL1}
C {lab_pin.sym} -80 870 0 1 {name=l142 lab=sel1_b}
C {lab_pin.sym} -80 900 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} -80 930 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 780 0 0 {name=l145 lab=CHOP}
C {lab_pin.sym} 120 750 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 120 780 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 120 810 0 1 {name=l148 lab=chop_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 900 0 0 {name=l149 lab=CHOP}
C {lab_pin.sym} 120 870 0 1 {name=l150 lab=chop_b}
C {lab_pin.sym} 120 900 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 120 930 0 1 {name=l152 lab=VSS}
T {input inverters, minimum size} -300 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1100 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1100 0 0 {name=l153 lab=sel1_b}
C {lab_pin.sym} -280 1070 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} -280 1100 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} -280 1130 0 1 {name=l156 lab=en0s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 1100 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 1100 0 0 {name=l157 lab=sel0_b}
C {lab_pin.sym} -130 1070 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} -130 1100 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -130 1130 0 1 {name=l160 lab=en0s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l161 lab=chop_b}
C {lab_pin.sym} 20 1070 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l164 lab=en0s_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1220 0 0 {name=M42 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1220 0 0 {name=l165 lab=sel1_b}
C {lab_pin.sym} -280 1190 0 1 {name=l166 lab=en0s_b}
C {lab_pin.sym} -280 1220 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} -280 1250 0 1 {name=l168 lab=en0s_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1340 0 0 {name=M43 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1340 0 0 {name=l169 lab=sel0_b}
C {lab_pin.sym} -280 1310 0 1 {name=l170 lab=en0s_m1}
C {lab_pin.sym} -280 1340 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} -280 1370 0 1 {name=l172 lab=en0s_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1460 0 0 {name=M44 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1460 0 0 {name=l173 lab=chop_b}
C {lab_pin.sym} -280 1430 0 1 {name=l174 lab=en0s_m2}
C {lab_pin.sym} -280 1460 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} -280 1490 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1220 0 0 {name=M45 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 1220 0 0 {name=l177 lab=en0s_b}
C {lab_pin.sym} 170 1190 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 170 1220 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 170 1250 0 1 {name=l180 lab=en0s}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1340 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 1340 0 0 {name=l181 lab=en0s_b}
C {lab_pin.sym} 170 1310 0 1 {name=l182 lab=en0s}
C {lab_pin.sym} 170 1340 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 170 1370 0 1 {name=l184 lab=VSS}
T {2 um PMOS: fast turn-off} -260 1040 0 0 0.2 0.2 {}
T {0.5/0.5 um stack: slow turn-on} -260 1280 0 0 0.2 0.2 {}
T {0.5/1 um PMOS: NMOS gates turn on late} 190 1190 0 0 0.2 0.2 {}
T {2 um NMOS: NMOS gates turn off fast} 190 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l185 lab=sel1_b}
C {lab_pin.sym} 420 1070 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 420 1100 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 420 1130 0 1 {name=l188 lab=en0x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1100 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 1100 0 0 {name=l189 lab=sel0_b}
C {lab_pin.sym} 570 1070 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 570 1100 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 570 1130 0 1 {name=l192 lab=en0x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1100 0 0 {name=l193 lab=CHOP}
C {lab_pin.sym} 720 1070 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 720 1100 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 720 1130 0 1 {name=l196 lab=en0x_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1220 0 0 {name=M50 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1220 0 0 {name=l197 lab=sel1_b}
C {lab_pin.sym} 420 1190 0 1 {name=l198 lab=en0x_b}
C {lab_pin.sym} 420 1220 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 420 1250 0 1 {name=l200 lab=en0x_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1340 0 0 {name=M51 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1340 0 0 {name=l201 lab=sel0_b}
C {lab_pin.sym} 420 1310 0 1 {name=l202 lab=en0x_m1}
C {lab_pin.sym} 420 1340 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 420 1370 0 1 {name=l204 lab=en0x_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1460 0 0 {name=M52 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1460 0 0 {name=l205 lab=CHOP}
C {lab_pin.sym} 420 1430 0 1 {name=l206 lab=en0x_m2}
C {lab_pin.sym} 420 1460 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 420 1490 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1220 0 0 {name=M53 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 1220 0 0 {name=l209 lab=en0x_b}
C {lab_pin.sym} 870 1190 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 870 1220 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 870 1250 0 1 {name=l212 lab=en0x}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1340 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 1340 0 0 {name=l213 lab=en0x_b}
C {lab_pin.sym} 870 1310 0 1 {name=l214 lab=en0x}
C {lab_pin.sym} 870 1340 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 870 1370 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1100 0 0 {name=l217 lab=sel1_b}
C {lab_pin.sym} 1120 1070 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 1120 1100 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1120 1130 0 1 {name=l220 lab=en1s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1100 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 1100 0 0 {name=l221 lab=SEL0}
C {lab_pin.sym} 1270 1070 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 1270 1100 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1270 1130 0 1 {name=l224 lab=en1s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1100 0 0 {name=l225 lab=chop_b}
C {lab_pin.sym} 1420 1070 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 1420 1100 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1420 1130 0 1 {name=l228 lab=en1s_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1220 0 0 {name=M58 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1220 0 0 {name=l229 lab=sel1_b}
C {lab_pin.sym} 1120 1190 0 1 {name=l230 lab=en1s_b}
C {lab_pin.sym} 1120 1220 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1120 1250 0 1 {name=l232 lab=en1s_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1340 0 0 {name=M59 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1340 0 0 {name=l233 lab=SEL0}
C {lab_pin.sym} 1120 1310 0 1 {name=l234 lab=en1s_m1}
C {lab_pin.sym} 1120 1340 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1120 1370 0 1 {name=l236 lab=en1s_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1460 0 0 {name=M60 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1460 0 0 {name=l237 lab=chop_b}
C {lab_pin.sym} 1120 1430 0 1 {name=l238 lab=en1s_m2}
C {lab_pin.sym} 1120 1460 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1120 1490 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1220 0 0 {name=M61 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 1220 0 0 {name=l241 lab=en1s_b}
C {lab_pin.sym} 1570 1190 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 1570 1220 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1570 1250 0 1 {name=l244 lab=en1s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1340 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 1340 0 0 {name=l245 lab=en1s_b}
C {lab_pin.sym} 1570 1310 0 1 {name=l246 lab=en1s}
C {lab_pin.sym} 1570 1340 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1570 1370 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l249 lab=sel1_b}
C {lab_pin.sym} 1820 1070 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 1820 1100 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1820 1130 0 1 {name=l252 lab=en1x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1100 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1930 1100 0 0 {name=l253 lab=SEL0}
C {lab_pin.sym} 1970 1070 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 1970 1100 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 1970 1130 0 1 {name=l256 lab=en1x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1100 0 0 {name=l257 lab=CHOP}
C {lab_pin.sym} 2120 1070 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 2120 1100 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 2120 1130 0 1 {name=l260 lab=en1x_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1220 0 0 {name=M66 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1220 0 0 {name=l261 lab=sel1_b}
C {lab_pin.sym} 1820 1190 0 1 {name=l262 lab=en1x_b}
C {lab_pin.sym} 1820 1220 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l264 lab=en1x_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1340 0 0 {name=M67 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1340 0 0 {name=l265 lab=SEL0}
C {lab_pin.sym} 1820 1310 0 1 {name=l266 lab=en1x_m1}
C {lab_pin.sym} 1820 1340 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1820 1370 0 1 {name=l268 lab=en1x_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1460 0 0 {name=M68 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1460 0 0 {name=l269 lab=CHOP}
C {lab_pin.sym} 1820 1430 0 1 {name=l270 lab=en1x_m2}
C {lab_pin.sym} 1820 1460 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1820 1490 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1220 0 0 {name=M69 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 1220 0 0 {name=l273 lab=en1x_b}
C {lab_pin.sym} 2270 1190 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} 2270 1220 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2270 1250 0 1 {name=l276 lab=en1x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1340 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 1340 0 0 {name=l277 lab=en1x_b}
C {lab_pin.sym} 2270 1310 0 1 {name=l278 lab=en1x}
C {lab_pin.sym} 2270 1340 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2270 1370 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1600 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1600 0 0 {name=l281 lab=SEL1}
C {lab_pin.sym} -280 1570 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} -280 1600 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} -280 1630 0 1 {name=l284 lab=en2s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 1600 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 1600 0 0 {name=l285 lab=sel0_b}
C {lab_pin.sym} -130 1570 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} -130 1600 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} -130 1630 0 1 {name=l288 lab=en2s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l289 lab=chop_b}
C {lab_pin.sym} 20 1570 0 1 {name=l290 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 20 1630 0 1 {name=l292 lab=en2s_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1720 0 0 {name=M74 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1720 0 0 {name=l293 lab=SEL1}
C {lab_pin.sym} -280 1690 0 1 {name=l294 lab=en2s_b}
C {lab_pin.sym} -280 1720 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} -280 1750 0 1 {name=l296 lab=en2s_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1840 0 0 {name=M75 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1840 0 0 {name=l297 lab=sel0_b}
C {lab_pin.sym} -280 1810 0 1 {name=l298 lab=en2s_m1}
C {lab_pin.sym} -280 1840 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} -280 1870 0 1 {name=l300 lab=en2s_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1960 0 0 {name=M76 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1960 0 0 {name=l301 lab=chop_b}
C {lab_pin.sym} -280 1930 0 1 {name=l302 lab=en2s_m2}
C {lab_pin.sym} -280 1960 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} -280 1990 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1720 0 0 {name=M77 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 1720 0 0 {name=l305 lab=en2s_b}
C {lab_pin.sym} 170 1690 0 1 {name=l306 lab=VDD}
C {lab_pin.sym} 170 1720 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 170 1750 0 1 {name=l308 lab=en2s}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1840 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 1840 0 0 {name=l309 lab=en2s_b}
C {lab_pin.sym} 170 1810 0 1 {name=l310 lab=en2s}
C {lab_pin.sym} 170 1840 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 170 1870 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M79 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1600 0 0 {name=l313 lab=SEL1}
C {lab_pin.sym} 420 1570 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 420 1600 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 420 1630 0 1 {name=l316 lab=en2x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1600 0 0 {name=M80 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 1600 0 0 {name=l317 lab=sel0_b}
C {lab_pin.sym} 570 1570 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} 570 1600 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 570 1630 0 1 {name=l320 lab=en2x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1600 0 0 {name=l321 lab=CHOP}
C {lab_pin.sym} 720 1570 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 720 1600 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 720 1630 0 1 {name=l324 lab=en2x_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1720 0 0 {name=M82 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1720 0 0 {name=l325 lab=SEL1}
C {lab_pin.sym} 420 1690 0 1 {name=l326 lab=en2x_b}
C {lab_pin.sym} 420 1720 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 420 1750 0 1 {name=l328 lab=en2x_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1840 0 0 {name=M83 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1840 0 0 {name=l329 lab=sel0_b}
C {lab_pin.sym} 420 1810 0 1 {name=l330 lab=en2x_m1}
C {lab_pin.sym} 420 1840 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 420 1870 0 1 {name=l332 lab=en2x_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1960 0 0 {name=M84 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1960 0 0 {name=l333 lab=CHOP}
C {lab_pin.sym} 420 1930 0 1 {name=l334 lab=en2x_m2}
C {lab_pin.sym} 420 1960 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 420 1990 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1720 0 0 {name=M85 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 1720 0 0 {name=l337 lab=en2x_b}
C {lab_pin.sym} 870 1690 0 1 {name=l338 lab=VDD}
C {lab_pin.sym} 870 1720 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 870 1750 0 1 {name=l340 lab=en2x}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1840 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 1840 0 0 {name=l341 lab=en2x_b}
C {lab_pin.sym} 870 1810 0 1 {name=l342 lab=en2x}
C {lab_pin.sym} 870 1840 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 870 1870 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=M87 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1600 0 0 {name=l345 lab=SEL1}
C {lab_pin.sym} 1120 1570 0 1 {name=l346 lab=VDD}
C {lab_pin.sym} 1120 1600 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} 1120 1630 0 1 {name=l348 lab=en3s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1600 0 0 {name=M88 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 1600 0 0 {name=l349 lab=SEL0}
C {lab_pin.sym} 1270 1570 0 1 {name=l350 lab=VDD}
C {lab_pin.sym} 1270 1600 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 1270 1630 0 1 {name=l352 lab=en3s_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=M89 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1600 0 0 {name=l353 lab=chop_b}
C {lab_pin.sym} 1420 1570 0 1 {name=l354 lab=VDD}
C {lab_pin.sym} 1420 1600 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 1420 1630 0 1 {name=l356 lab=en3s_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1720 0 0 {name=M90 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1720 0 0 {name=l357 lab=SEL1}
C {lab_pin.sym} 1120 1690 0 1 {name=l358 lab=en3s_b}
C {lab_pin.sym} 1120 1720 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 1120 1750 0 1 {name=l360 lab=en3s_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=M91 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1840 0 0 {name=l361 lab=SEL0}
C {lab_pin.sym} 1120 1810 0 1 {name=l362 lab=en3s_m1}
C {lab_pin.sym} 1120 1840 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 1120 1870 0 1 {name=l364 lab=en3s_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1960 0 0 {name=M92 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1960 0 0 {name=l365 lab=chop_b}
C {lab_pin.sym} 1120 1930 0 1 {name=l366 lab=en3s_m2}
C {lab_pin.sym} 1120 1960 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 1120 1990 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1720 0 0 {name=M93 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 1720 0 0 {name=l369 lab=en3s_b}
C {lab_pin.sym} 1570 1690 0 1 {name=l370 lab=VDD}
C {lab_pin.sym} 1570 1720 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 1570 1750 0 1 {name=l372 lab=en3s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1840 0 0 {name=M94 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 1840 0 0 {name=l373 lab=en3s_b}
C {lab_pin.sym} 1570 1810 0 1 {name=l374 lab=en3s}
C {lab_pin.sym} 1570 1840 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 1570 1870 0 1 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=M95 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1600 0 0 {name=l377 lab=SEL1}
C {lab_pin.sym} 1820 1570 0 1 {name=l378 lab=VDD}
C {lab_pin.sym} 1820 1600 0 1 {name=l379 lab=VDD}
C {lab_pin.sym} 1820 1630 0 1 {name=l380 lab=en3x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1600 0 0 {name=M96 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1930 1600 0 0 {name=l381 lab=SEL0}
C {lab_pin.sym} 1970 1570 0 1 {name=l382 lab=VDD}
C {lab_pin.sym} 1970 1600 0 1 {name=l383 lab=VDD}
C {lab_pin.sym} 1970 1630 0 1 {name=l384 lab=en3x_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=M97 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1600 0 0 {name=l385 lab=CHOP}
C {lab_pin.sym} 2120 1570 0 1 {name=l386 lab=VDD}
C {lab_pin.sym} 2120 1600 0 1 {name=l387 lab=VDD}
C {lab_pin.sym} 2120 1630 0 1 {name=l388 lab=en3x_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1720 0 0 {name=M98 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1720 0 0 {name=l389 lab=SEL1}
C {lab_pin.sym} 1820 1690 0 1 {name=l390 lab=en3x_b}
C {lab_pin.sym} 1820 1720 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 1820 1750 0 1 {name=l392 lab=en3x_m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1840 0 0 {name=M99 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1840 0 0 {name=l393 lab=SEL0}
C {lab_pin.sym} 1820 1810 0 1 {name=l394 lab=en3x_m1}
C {lab_pin.sym} 1820 1840 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 1820 1870 0 1 {name=l396 lab=en3x_m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1960 0 0 {name=M100 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1960 0 0 {name=l397 lab=CHOP}
C {lab_pin.sym} 1820 1930 0 1 {name=l398 lab=en3x_m2}
C {lab_pin.sym} 1820 1960 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 1820 1990 0 1 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1720 0 0 {name=M101 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 1720 0 0 {name=l401 lab=en3x_b}
C {lab_pin.sym} 2270 1690 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 2270 1720 0 1 {name=l403 lab=VDD}
C {lab_pin.sym} 2270 1750 0 1 {name=l404 lab=en3x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1840 0 0 {name=M102 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 1840 0 0 {name=l405 lab=en3x_b}
C {lab_pin.sym} 2270 1810 0 1 {name=l406 lab=en3x}
C {lab_pin.sym} 2270 1840 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 2270 1870 0 1 {name=l408 lab=VSS}
