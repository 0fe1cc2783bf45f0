v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator core. The comparator decides on CKE high and the flip-flop retimes LP on CKL rising.} -300 -460 0 0 0.4 0.4 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=CKE}
C {ipin.sym} -300 -270 0 0 {name=p4 lab=CKL}
C {opin.sym} 700 -360 0 0 {name=p5 lab=LP}
C {opin.sym} 700 -330 0 0 {name=p6 lab=LN}
C {opin.sym} 700 -300 0 0 {name=p7 lab=Q}
C {opin.sym} 700 -270 0 0 {name=p8 lab=QB}
C {iopin.sym} 700 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} 700 -210 0 0 {name=p10 lab=VSS}
C {binmod_comp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -100 20 0 0 {name=l3 lab=CKE}
C {lab_pin.sym} 100 -60 0 1 {name=l4 lab=LP}
C {lab_pin.sym} 100 -20 0 1 {name=l5 lab=LN}
C {lab_pin.sym} 0 -100 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 0 100 0 1 {name=l7 lab=VSS}
C {binmod_dff.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 -60 0 0 {name=l8 lab=LP}
C {lab_pin.sym} 300 20 0 0 {name=l9 lab=CKL}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=Q}
C {lab_pin.sym} 500 -20 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 400 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 400 100 0 1 {name=l13 lab=VSS}
T {estimated wire loads, to go when the core is drawn} -100 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -100 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -100 330 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 0 330 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l18 lab=CKE}
C {lab_pin.sym} 100 330 0 0 {name=l19 lab=VSS}
T {CKE runs to both OAI clock pairs} 120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l20 lab=CKL}
C {lab_pin.sym} 200 330 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l22 lab=LP}
C {lab_pin.sym} 300 330 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l24 lab=LN}
C {lab_pin.sym} 400 330 0 0 {name=l25 lab=VSS}
T {LN matches LP's wire} 420 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 500 330 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l28 lab=QB}
C {lab_pin.sym} 600 330 0 0 {name=l29 lab=VSS}
