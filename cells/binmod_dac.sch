v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback DAC on VREF. Every n-well is on VREF.} -300 -380 0 0 0.4 0.4 {}
T {BS = 1: DACP to VSS, DACN to VREF} -300 -340 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=Q}
C {ipin.sym} -300 -170 0 0 {name=p4 lab=QB}
C {opin.sym} 500 -200 0 0 {name=p5 lab=DACP}
C {opin.sym} 500 -170 0 0 {name=p6 lab=DACN}
C {iopin.sym} -300 -280 0 1 {name=p1 lab=VREF}
C {iopin.sym} -300 -250 0 1 {name=p2 lab=VSS}
T {P side} -120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -40 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -40 0 0 {name=l1 lab=QB}
C {lab_pin.sym} -80 -70 0 1 {name=l2 lab=VREF}
C {lab_pin.sym} -80 -40 0 1 {name=l3 lab=VREF}
C {lab_pin.sym} -80 -10 0 1 {name=l4 lab=predp}
T {pre-driver, VDD-level input only turns the PMOS off harder} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=QB}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=predp}
C {lab_pin.sym} -80 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 90 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M3 l=0.13u w=11u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l9 lab=predp}
C {lab_pin.sym} 220 -70 0 1 {name=l10 lab=VREF}
C {lab_pin.sym} 220 -40 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} 220 -10 0 1 {name=l12 lab=DACP}
T {w is the total width. 11 um matches M4 within 25 ohm at every corner} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=predp}
C {lab_pin.sym} 220 30 0 1 {name=l14 lab=DACP}
C {lab_pin.sym} 220 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l16 lab=VSS}
T {4 um, 225 ohm (tt) and 293 ohm worst, under 0.05 % of the 600k rfb} 240 100 0 0 0.2 0.2 {}
T {N side} -120 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 260 0 0 {name=l17 lab=Q}
C {lab_pin.sym} -80 230 0 1 {name=l18 lab=VREF}
C {lab_pin.sym} -80 260 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} -80 290 0 1 {name=l20 lab=predn}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 360 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 360 0 0 {name=l21 lab=Q}
C {lab_pin.sym} -80 330 0 1 {name=l22 lab=predn}
C {lab_pin.sym} -80 360 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -80 390 0 1 {name=l24 lab=VSS}
T {same sizes as the P side} 240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M7 l=0.13u w=11u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 260 0 0 {name=l25 lab=predn}
C {lab_pin.sym} 220 230 0 1 {name=l26 lab=VREF}
C {lab_pin.sym} 220 260 0 1 {name=l27 lab=VREF}
C {lab_pin.sym} 220 290 0 1 {name=l28 lab=DACN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l29 lab=predn}
C {lab_pin.sym} 220 330 0 1 {name=l30 lab=DACN}
C {lab_pin.sym} 220 360 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 390 0 1 {name=l32 lab=VSS}
