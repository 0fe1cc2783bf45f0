v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Passive two-pole loop filter. rppd bodies on VSS, w=0.5u, segments about 58.4u.} -300 -560 0 0 0.4 0.4 {}
T {c1 and c2 are floating: each half is four cap_cmim, halves with plates swapped} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -460 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -400 0 0 {name=p3 lab=DACP}
C {ipin.sym} -300 -370 0 0 {name=p4 lab=DACN}
C {opin.sym} 900 -460 0 0 {name=p5 lab=OUTP}
C {opin.sym} 900 -430 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 900 -400 0 0 {name=p7 lab=VSS}
T {P side} -120 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R1 w=0.5e-6 l=58.37e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 -210 0 0 {name=l2 lab=x1p}
T {rin 600k} 20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -240 0 0 {name=R2 w=0.5e-6 l=58.37e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 150 -270 0 0 {name=l3 lab=DACP}
C {lab_pin.sym} 150 -210 0 0 {name=l4 lab=x1p}
T {rfb 600k, equal to rin for the 0.5 + Vin/2 transfer} 170 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -240 0 0 {name=R3 w=0.5e-6 l=58.39e-6 model=rppd body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 300 -270 0 0 {name=l5 lab=x1p}
C {lab_pin.sym} 300 -210 0 0 {name=l6 lab=VSS}
T {rsh 360k, x1 near 0.30 V} 320 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -240 0 0 {name=R4 w=0.5e-6 l=58.37e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 450 -270 0 0 {name=l7 lab=x1p}
C {lab_pin.sym} 450 -210 0 0 {name=l8 lab=OUTP}
T {r2 600k} 470 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -240 0 0 {name=R5 w=0.5e-6 l=58.80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -270 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 600 -210 0 0 {name=l10 lab=zp}
T {rz 30k, zero near 88 kHz} 620 -200 0 0 0.2 0.2 {}
T {N side} -120 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R6 w=0.5e-6 l=58.37e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 -70 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 0 -10 0 0 {name=l12 lab=x1n}
C {sg13g2_pr/rppd.sym} 150 -40 0 0 {name=R7 w=0.5e-6 l=58.37e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 150 -70 0 0 {name=l13 lab=DACN}
C {lab_pin.sym} 150 -10 0 0 {name=l14 lab=x1n}
C {sg13g2_pr/rppd.sym} 300 -40 0 0 {name=R8 w=0.5e-6 l=58.39e-6 model=rppd body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 300 -70 0 0 {name=l15 lab=x1n}
C {lab_pin.sym} 300 -10 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 450 -40 0 0 {name=R9 w=0.5e-6 l=58.37e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 450 -70 0 0 {name=l17 lab=x1n}
C {lab_pin.sym} 450 -10 0 0 {name=l18 lab=OUTN}
C {sg13g2_pr/rppd.sym} 600 -40 0 0 {name=R10 w=0.5e-6 l=58.80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -70 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 600 -10 0 0 {name=l20 lab=zn}
T {c1, 60 pF between x1p and x1n} -120 70 0 0 0.3 0.3 {}
T {7.5 pF each, under the 8 pF and 5625 um2 of one MIM} -120 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C1 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l21 lab=x1p}
C {lab_pin.sym} 0 210 0 0 {name=l22 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 120 180 0 0 {name=C2 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 150 0 0 {name=l23 lab=x1p}
C {lab_pin.sym} 120 210 0 0 {name=l24 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 240 180 0 0 {name=C3 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 150 0 0 {name=l25 lab=x1p}
C {lab_pin.sym} 240 210 0 0 {name=l26 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 360 180 0 0 {name=C4 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 150 0 0 {name=l27 lab=x1p}
C {lab_pin.sym} 360 210 0 0 {name=l28 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 480 180 0 0 {name=C5 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l29 lab=x1n}
C {lab_pin.sym} 480 210 0 0 {name=l30 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=C6 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 150 0 0 {name=l31 lab=x1n}
C {lab_pin.sym} 600 210 0 0 {name=l32 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 720 180 0 0 {name=C7 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 150 0 0 {name=l33 lab=x1n}
C {lab_pin.sym} 720 210 0 0 {name=l34 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 840 180 0 0 {name=C8 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 150 0 0 {name=l35 lab=x1n}
C {lab_pin.sym} 840 210 0 0 {name=l36 lab=x1p}
T {C1 to C4 top plate on p, C5 to C8 top plate on n} 960 170 0 0 0.2 0.2 {}
T {c2, 60 pF between zp and zn} -120 270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=C9 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l37 lab=zp}
C {lab_pin.sym} 0 390 0 0 {name=l38 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 120 360 0 0 {name=C10 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l39 lab=zp}
C {lab_pin.sym} 120 390 0 0 {name=l40 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 240 360 0 0 {name=C11 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 330 0 0 {name=l41 lab=zp}
C {lab_pin.sym} 240 390 0 0 {name=l42 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 360 360 0 0 {name=C12 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 330 0 0 {name=l43 lab=zp}
C {lab_pin.sym} 360 390 0 0 {name=l44 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 480 360 0 0 {name=C13 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 330 0 0 {name=l45 lab=zn}
C {lab_pin.sym} 480 390 0 0 {name=l46 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 600 360 0 0 {name=C14 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l47 lab=zn}
C {lab_pin.sym} 600 390 0 0 {name=l48 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 720 360 0 0 {name=C15 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 330 0 0 {name=l49 lab=zn}
C {lab_pin.sym} 720 390 0 0 {name=l50 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 840 360 0 0 {name=C16 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 330 0 0 {name=l51 lab=zn}
C {lab_pin.sym} 840 390 0 0 {name=l52 lab=zp}
T {C9 to C12 top plate on p, C13 to C16 top plate on n} 960 350 0 0 0.2 0.2 {}
T {estimated wire loads} -120 470 0 0 0.3 0.3 {}
T {The cap_cmim model has no bottom-plate capacitance, so each node carries four Metal5 plates (about 50 fF each) plus routing.} -120 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 580 0 0 {name=C17 model=cparasitic C=240f spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=l53 lab=x1p}
C {lab_pin.sym} 0 610 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 580 0 0 {name=C18 model=cparasitic C=240f spiceprefix=X}
C {lab_pin.sym} 120 550 0 0 {name=l55 lab=x1n}
C {lab_pin.sym} 120 610 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 580 0 0 {name=C19 model=cparasitic C=240f spiceprefix=X}
C {lab_pin.sym} 240 550 0 0 {name=l57 lab=zp}
C {lab_pin.sym} 240 610 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 580 0 0 {name=C20 model=cparasitic C=240f spiceprefix=X}
C {lab_pin.sym} 360 550 0 0 {name=l59 lab=zn}
C {lab_pin.sym} 360 610 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 580 0 0 {name=C21 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 480 610 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 580 0 0 {name=C22 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 550 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 600 610 0 0 {name=l64 lab=VSS}
T {x2p and x2n are the ports OUTP and OUTN} 660 570 0 0 0.2 0.2 {}
