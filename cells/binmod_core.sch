v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator core. The comparator decides on each CKE pulse and the flip-flop retimes LP on CKL rising.} -300 -460 0 0 0.4 0.4 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=CKE}
C {ipin.sym} -300 -270 0 0 {name=p4 lab=CKL}
C {opin.sym} 700 -420 0 0 {name=p11 lab=OAIP}
C {opin.sym} 700 -390 0 0 {name=p12 lab=OAIN}
C {opin.sym} 700 -360 0 0 {name=p5 lab=LP}
C {opin.sym} 700 -330 0 0 {name=p6 lab=LN}
C {opin.sym} 700 -180 0 0 {name=p13 lab=DONE}
C {opin.sym} 700 -300 0 0 {name=p7 lab=Q}
C {opin.sym} 700 -270 0 0 {name=p8 lab=QB}
C {iopin.sym} 700 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} 700 -210 0 0 {name=p10 lab=VSS}
C {binmod_comp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -100 20 0 0 {name=l3 lab=CKE}
C {lab_pin.sym} 100 -60 0 1 {name=l30 lab=OAIP}
C {lab_pin.sym} 100 -20 0 1 {name=l31 lab=OAIN}
C {lab_pin.sym} 100 20 0 1 {name=l4 lab=LP}
C {lab_pin.sym} 100 60 0 1 {name=l5 lab=LN}
C {lab_pin.sym} -100 60 0 0 {name=l14 lab=DONE}
C {lab_pin.sym} 0 -100 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 0 100 0 1 {name=l7 lab=VSS}
C {binmod_dff.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 -60 0 0 {name=l8 lab=LP}
C {lab_pin.sym} 300 20 0 0 {name=l9 lab=CKL}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=Q}
C {lab_pin.sym} 500 -20 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 400 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 400 100 0 1 {name=l13 lab=VSS}
