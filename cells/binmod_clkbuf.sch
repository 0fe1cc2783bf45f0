v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer. CKE follows CLK for the comparator, CKL is its inverse for the flip-flop.} -300 -380 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=CLK}
C {opin.sym} 700 -200 0 0 {name=p4 lab=CKE}
C {opin.sym} 700 -170 0 0 {name=p5 lab=CKL}
C {iopin.sym} -300 -280 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -250 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -40 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -80 -70 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -40 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -10 0 1 {name=l4 lab=clkb}
T {small input stage, light load on the clock pin} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} -80 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 90 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 220 -70 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=l12 lab=CKE}
T {drives the comparator clock devices} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 220 30 0 1 {name=l14 lab=CKE}
C {lab_pin.sym} 220 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -40 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -40 0 0 {name=l17 lab=CKE}
C {lab_pin.sym} 520 -70 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 520 -40 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 520 -10 0 1 {name=l20 lab=CKL}
T {flip-flop clock, one stage behind CKE} 540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l21 lab=CKE}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=CKL}
C {lab_pin.sym} 520 60 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=l24 lab=VSS}
