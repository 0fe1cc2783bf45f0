v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/binmod_lf.py, edit that script and run it again.} -300 -760 0 0 0.4 0.4 {}
T {Passive two-pole loop filter. Every resistor is a chain of 30k rppd unit strips, bodies on VSS.} -300 -720 0 0 0.3 0.3 {}
C {ipin.sym} -300 -660 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -630 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -600 0 0 {name=p3 lab=DACP}
C {ipin.sym} -300 -570 0 0 {name=p4 lab=DACN}
C {opin.sym} 900 -660 0 0 {name=p5 lab=OUTP}
C {opin.sym} 900 -630 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 900 -600 0 0 {name=p7 lab=VSS}
T {rin 600k, p side} -300 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=Rrinp1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=lRrinp1 lab=INP}
C {lab_pin.sym} 0 -470 0 0 {name=mRrinp1 lab=rinp_1}
C {sg13g2_pr/rppd.sym} 60 -500 0 0 {name=Rrinp2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 -530 0 0 {name=lRrinp2 lab=rinp_1}
C {lab_pin.sym} 60 -470 0 0 {name=mRrinp2 lab=rinp_2}
C {sg13g2_pr/rppd.sym} 120 -500 0 0 {name=Rrinp3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=lRrinp3 lab=rinp_2}
C {lab_pin.sym} 120 -470 0 0 {name=mRrinp3 lab=rinp_3}
C {sg13g2_pr/rppd.sym} 180 -500 0 0 {name=Rrinp4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 -530 0 0 {name=lRrinp4 lab=rinp_3}
C {lab_pin.sym} 180 -470 0 0 {name=mRrinp4 lab=rinp_4}
C {sg13g2_pr/rppd.sym} 240 -500 0 0 {name=Rrinp5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 -530 0 0 {name=lRrinp5 lab=rinp_4}
C {lab_pin.sym} 240 -470 0 0 {name=mRrinp5 lab=rinp_5}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=Rrinp6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=lRrinp6 lab=rinp_5}
C {lab_pin.sym} 300 -470 0 0 {name=mRrinp6 lab=rinp_6}
C {sg13g2_pr/rppd.sym} 360 -500 0 0 {name=Rrinp7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 -530 0 0 {name=lRrinp7 lab=rinp_6}
C {lab_pin.sym} 360 -470 0 0 {name=mRrinp7 lab=rinp_7}
C {sg13g2_pr/rppd.sym} 420 -500 0 0 {name=Rrinp8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=lRrinp8 lab=rinp_7}
C {lab_pin.sym} 420 -470 0 0 {name=mRrinp8 lab=rinp_8}
C {sg13g2_pr/rppd.sym} 480 -500 0 0 {name=Rrinp9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -530 0 0 {name=lRrinp9 lab=rinp_8}
C {lab_pin.sym} 480 -470 0 0 {name=mRrinp9 lab=rinp_9}
C {sg13g2_pr/rppd.sym} 540 -500 0 0 {name=Rrinp10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 -530 0 0 {name=lRrinp10 lab=rinp_9}
C {lab_pin.sym} 540 -470 0 0 {name=mRrinp10 lab=rinp_10}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=Rrinp11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 -530 0 0 {name=lRrinp11 lab=rinp_10}
C {lab_pin.sym} 600 -470 0 0 {name=mRrinp11 lab=rinp_11}
C {sg13g2_pr/rppd.sym} 660 -500 0 0 {name=Rrinp12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 -530 0 0 {name=lRrinp12 lab=rinp_11}
C {lab_pin.sym} 660 -470 0 0 {name=mRrinp12 lab=rinp_12}
C {sg13g2_pr/rppd.sym} 720 -500 0 0 {name=Rrinp13 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=lRrinp13 lab=rinp_12}
C {lab_pin.sym} 720 -470 0 0 {name=mRrinp13 lab=rinp_13}
C {sg13g2_pr/rppd.sym} 780 -500 0 0 {name=Rrinp14 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 -530 0 0 {name=lRrinp14 lab=rinp_13}
C {lab_pin.sym} 780 -470 0 0 {name=mRrinp14 lab=rinp_14}
C {sg13g2_pr/rppd.sym} 840 -500 0 0 {name=Rrinp15 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 -530 0 0 {name=lRrinp15 lab=rinp_14}
C {lab_pin.sym} 840 -470 0 0 {name=mRrinp15 lab=rinp_15}
C {sg13g2_pr/rppd.sym} 900 -500 0 0 {name=Rrinp16 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 900 -530 0 0 {name=lRrinp16 lab=rinp_15}
C {lab_pin.sym} 900 -470 0 0 {name=mRrinp16 lab=rinp_16}
C {sg13g2_pr/rppd.sym} 960 -500 0 0 {name=Rrinp17 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 -530 0 0 {name=lRrinp17 lab=rinp_16}
C {lab_pin.sym} 960 -470 0 0 {name=mRrinp17 lab=rinp_17}
C {sg13g2_pr/rppd.sym} 1020 -500 0 0 {name=Rrinp18 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=lRrinp18 lab=rinp_17}
C {lab_pin.sym} 1020 -470 0 0 {name=mRrinp18 lab=rinp_18}
C {sg13g2_pr/rppd.sym} 1080 -500 0 0 {name=Rrinp19 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 0 {name=lRrinp19 lab=rinp_18}
C {lab_pin.sym} 1080 -470 0 0 {name=mRrinp19 lab=rinp_19}
C {sg13g2_pr/rppd.sym} 1140 -500 0 0 {name=Rrinp20 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 -530 0 0 {name=lRrinp20 lab=rinp_19}
C {lab_pin.sym} 1140 -470 0 0 {name=mRrinp20 lab=x1p}
T {rfb 600k, equal to rin for the 0.5 + Vin/2 transfer, p side} -300 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=Rrfbp1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -410 0 0 {name=lRrfbp1 lab=DACP}
C {lab_pin.sym} 0 -350 0 0 {name=mRrfbp1 lab=rfbp_1}
C {sg13g2_pr/rppd.sym} 60 -380 0 0 {name=Rrfbp2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 -410 0 0 {name=lRrfbp2 lab=rfbp_1}
C {lab_pin.sym} 60 -350 0 0 {name=mRrfbp2 lab=rfbp_2}
C {sg13g2_pr/rppd.sym} 120 -380 0 0 {name=Rrfbp3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 -410 0 0 {name=lRrfbp3 lab=rfbp_2}
C {lab_pin.sym} 120 -350 0 0 {name=mRrfbp3 lab=rfbp_3}
C {sg13g2_pr/rppd.sym} 180 -380 0 0 {name=Rrfbp4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 -410 0 0 {name=lRrfbp4 lab=rfbp_3}
C {lab_pin.sym} 180 -350 0 0 {name=mRrfbp4 lab=rfbp_4}
C {sg13g2_pr/rppd.sym} 240 -380 0 0 {name=Rrfbp5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 -410 0 0 {name=lRrfbp5 lab=rfbp_4}
C {lab_pin.sym} 240 -350 0 0 {name=mRrfbp5 lab=rfbp_5}
C {sg13g2_pr/rppd.sym} 300 -380 0 0 {name=Rrfbp6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 -410 0 0 {name=lRrfbp6 lab=rfbp_5}
C {lab_pin.sym} 300 -350 0 0 {name=mRrfbp6 lab=rfbp_6}
C {sg13g2_pr/rppd.sym} 360 -380 0 0 {name=Rrfbp7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 -410 0 0 {name=lRrfbp7 lab=rfbp_6}
C {lab_pin.sym} 360 -350 0 0 {name=mRrfbp7 lab=rfbp_7}
C {sg13g2_pr/rppd.sym} 420 -380 0 0 {name=Rrfbp8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=lRrfbp8 lab=rfbp_7}
C {lab_pin.sym} 420 -350 0 0 {name=mRrfbp8 lab=rfbp_8}
C {sg13g2_pr/rppd.sym} 480 -380 0 0 {name=Rrfbp9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -410 0 0 {name=lRrfbp9 lab=rfbp_8}
C {lab_pin.sym} 480 -350 0 0 {name=mRrfbp9 lab=rfbp_9}
C {sg13g2_pr/rppd.sym} 540 -380 0 0 {name=Rrfbp10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 -410 0 0 {name=lRrfbp10 lab=rfbp_9}
C {lab_pin.sym} 540 -350 0 0 {name=mRrfbp10 lab=rfbp_10}
C {sg13g2_pr/rppd.sym} 600 -380 0 0 {name=Rrfbp11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 -410 0 0 {name=lRrfbp11 lab=rfbp_10}
C {lab_pin.sym} 600 -350 0 0 {name=mRrfbp11 lab=rfbp_11}
C {sg13g2_pr/rppd.sym} 660 -380 0 0 {name=Rrfbp12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 -410 0 0 {name=lRrfbp12 lab=rfbp_11}
C {lab_pin.sym} 660 -350 0 0 {name=mRrfbp12 lab=rfbp_12}
C {sg13g2_pr/rppd.sym} 720 -380 0 0 {name=Rrfbp13 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=lRrfbp13 lab=rfbp_12}
C {lab_pin.sym} 720 -350 0 0 {name=mRrfbp13 lab=rfbp_13}
C {sg13g2_pr/rppd.sym} 780 -380 0 0 {name=Rrfbp14 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 -410 0 0 {name=lRrfbp14 lab=rfbp_13}
C {lab_pin.sym} 780 -350 0 0 {name=mRrfbp14 lab=rfbp_14}
C {sg13g2_pr/rppd.sym} 840 -380 0 0 {name=Rrfbp15 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 -410 0 0 {name=lRrfbp15 lab=rfbp_14}
C {lab_pin.sym} 840 -350 0 0 {name=mRrfbp15 lab=rfbp_15}
C {sg13g2_pr/rppd.sym} 900 -380 0 0 {name=Rrfbp16 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 900 -410 0 0 {name=lRrfbp16 lab=rfbp_15}
C {lab_pin.sym} 900 -350 0 0 {name=mRrfbp16 lab=rfbp_16}
C {sg13g2_pr/rppd.sym} 960 -380 0 0 {name=Rrfbp17 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 -410 0 0 {name=lRrfbp17 lab=rfbp_16}
C {lab_pin.sym} 960 -350 0 0 {name=mRrfbp17 lab=rfbp_17}
C {sg13g2_pr/rppd.sym} 1020 -380 0 0 {name=Rrfbp18 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=lRrfbp18 lab=rfbp_17}
C {lab_pin.sym} 1020 -350 0 0 {name=mRrfbp18 lab=rfbp_18}
C {sg13g2_pr/rppd.sym} 1080 -380 0 0 {name=Rrfbp19 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 -410 0 0 {name=lRrfbp19 lab=rfbp_18}
C {lab_pin.sym} 1080 -350 0 0 {name=mRrfbp19 lab=rfbp_19}
C {sg13g2_pr/rppd.sym} 1140 -380 0 0 {name=Rrfbp20 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 -410 0 0 {name=lRrfbp20 lab=rfbp_19}
C {lab_pin.sym} 1140 -350 0 0 {name=mRrfbp20 lab=x1p}
T {rsh 360k, x1 near 0.30 V, p side} -300 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=Rrshp1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -290 0 0 {name=lRrshp1 lab=x1p}
C {lab_pin.sym} 0 -230 0 0 {name=mRrshp1 lab=rshp_1}
C {sg13g2_pr/rppd.sym} 60 -260 0 0 {name=Rrshp2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 -290 0 0 {name=lRrshp2 lab=rshp_1}
C {lab_pin.sym} 60 -230 0 0 {name=mRrshp2 lab=rshp_2}
C {sg13g2_pr/rppd.sym} 120 -260 0 0 {name=Rrshp3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 -290 0 0 {name=lRrshp3 lab=rshp_2}
C {lab_pin.sym} 120 -230 0 0 {name=mRrshp3 lab=rshp_3}
C {sg13g2_pr/rppd.sym} 180 -260 0 0 {name=Rrshp4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 -290 0 0 {name=lRrshp4 lab=rshp_3}
C {lab_pin.sym} 180 -230 0 0 {name=mRrshp4 lab=rshp_4}
C {sg13g2_pr/rppd.sym} 240 -260 0 0 {name=Rrshp5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 -290 0 0 {name=lRrshp5 lab=rshp_4}
C {lab_pin.sym} 240 -230 0 0 {name=mRrshp5 lab=rshp_5}
C {sg13g2_pr/rppd.sym} 300 -260 0 0 {name=Rrshp6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 -290 0 0 {name=lRrshp6 lab=rshp_5}
C {lab_pin.sym} 300 -230 0 0 {name=mRrshp6 lab=rshp_6}
C {sg13g2_pr/rppd.sym} 360 -260 0 0 {name=Rrshp7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 -290 0 0 {name=lRrshp7 lab=rshp_6}
C {lab_pin.sym} 360 -230 0 0 {name=mRrshp7 lab=rshp_7}
C {sg13g2_pr/rppd.sym} 420 -260 0 0 {name=Rrshp8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=lRrshp8 lab=rshp_7}
C {lab_pin.sym} 420 -230 0 0 {name=mRrshp8 lab=rshp_8}
C {sg13g2_pr/rppd.sym} 480 -260 0 0 {name=Rrshp9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -290 0 0 {name=lRrshp9 lab=rshp_8}
C {lab_pin.sym} 480 -230 0 0 {name=mRrshp9 lab=rshp_9}
C {sg13g2_pr/rppd.sym} 540 -260 0 0 {name=Rrshp10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 -290 0 0 {name=lRrshp10 lab=rshp_9}
C {lab_pin.sym} 540 -230 0 0 {name=mRrshp10 lab=rshp_10}
C {sg13g2_pr/rppd.sym} 600 -260 0 0 {name=Rrshp11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 -290 0 0 {name=lRrshp11 lab=rshp_10}
C {lab_pin.sym} 600 -230 0 0 {name=mRrshp11 lab=rshp_11}
C {sg13g2_pr/rppd.sym} 660 -260 0 0 {name=Rrshp12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 -290 0 0 {name=lRrshp12 lab=rshp_11}
C {lab_pin.sym} 660 -230 0 0 {name=mRrshp12 lab=VSS}
T {r2 600k, p side} -300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=Rr2p1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -170 0 0 {name=lRr2p1 lab=x1p}
C {lab_pin.sym} 0 -110 0 0 {name=mRr2p1 lab=r2p_1}
C {sg13g2_pr/rppd.sym} 60 -140 0 0 {name=Rr2p2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 -170 0 0 {name=lRr2p2 lab=r2p_1}
C {lab_pin.sym} 60 -110 0 0 {name=mRr2p2 lab=r2p_2}
C {sg13g2_pr/rppd.sym} 120 -140 0 0 {name=Rr2p3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 -170 0 0 {name=lRr2p3 lab=r2p_2}
C {lab_pin.sym} 120 -110 0 0 {name=mRr2p3 lab=r2p_3}
C {sg13g2_pr/rppd.sym} 180 -140 0 0 {name=Rr2p4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=lRr2p4 lab=r2p_3}
C {lab_pin.sym} 180 -110 0 0 {name=mRr2p4 lab=r2p_4}
C {sg13g2_pr/rppd.sym} 240 -140 0 0 {name=Rr2p5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 -170 0 0 {name=lRr2p5 lab=r2p_4}
C {lab_pin.sym} 240 -110 0 0 {name=mRr2p5 lab=r2p_5}
C {sg13g2_pr/rppd.sym} 300 -140 0 0 {name=Rr2p6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 -170 0 0 {name=lRr2p6 lab=r2p_5}
C {lab_pin.sym} 300 -110 0 0 {name=mRr2p6 lab=r2p_6}
C {sg13g2_pr/rppd.sym} 360 -140 0 0 {name=Rr2p7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 -170 0 0 {name=lRr2p7 lab=r2p_6}
C {lab_pin.sym} 360 -110 0 0 {name=mRr2p7 lab=r2p_7}
C {sg13g2_pr/rppd.sym} 420 -140 0 0 {name=Rr2p8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=lRr2p8 lab=r2p_7}
C {lab_pin.sym} 420 -110 0 0 {name=mRr2p8 lab=r2p_8}
C {sg13g2_pr/rppd.sym} 480 -140 0 0 {name=Rr2p9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -170 0 0 {name=lRr2p9 lab=r2p_8}
C {lab_pin.sym} 480 -110 0 0 {name=mRr2p9 lab=r2p_9}
C {sg13g2_pr/rppd.sym} 540 -140 0 0 {name=Rr2p10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 -170 0 0 {name=lRr2p10 lab=r2p_9}
C {lab_pin.sym} 540 -110 0 0 {name=mRr2p10 lab=r2p_10}
C {sg13g2_pr/rppd.sym} 600 -140 0 0 {name=Rr2p11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 -170 0 0 {name=lRr2p11 lab=r2p_10}
C {lab_pin.sym} 600 -110 0 0 {name=mRr2p11 lab=r2p_11}
C {sg13g2_pr/rppd.sym} 660 -140 0 0 {name=Rr2p12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=lRr2p12 lab=r2p_11}
C {lab_pin.sym} 660 -110 0 0 {name=mRr2p12 lab=r2p_12}
C {sg13g2_pr/rppd.sym} 720 -140 0 0 {name=Rr2p13 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=lRr2p13 lab=r2p_12}
C {lab_pin.sym} 720 -110 0 0 {name=mRr2p13 lab=r2p_13}
C {sg13g2_pr/rppd.sym} 780 -140 0 0 {name=Rr2p14 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 -170 0 0 {name=lRr2p14 lab=r2p_13}
C {lab_pin.sym} 780 -110 0 0 {name=mRr2p14 lab=r2p_14}
C {sg13g2_pr/rppd.sym} 840 -140 0 0 {name=Rr2p15 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 -170 0 0 {name=lRr2p15 lab=r2p_14}
C {lab_pin.sym} 840 -110 0 0 {name=mRr2p15 lab=r2p_15}
C {sg13g2_pr/rppd.sym} 900 -140 0 0 {name=Rr2p16 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 900 -170 0 0 {name=lRr2p16 lab=r2p_15}
C {lab_pin.sym} 900 -110 0 0 {name=mRr2p16 lab=r2p_16}
C {sg13g2_pr/rppd.sym} 960 -140 0 0 {name=Rr2p17 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 -170 0 0 {name=lRr2p17 lab=r2p_16}
C {lab_pin.sym} 960 -110 0 0 {name=mRr2p17 lab=r2p_17}
C {sg13g2_pr/rppd.sym} 1020 -140 0 0 {name=Rr2p18 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=lRr2p18 lab=r2p_17}
C {lab_pin.sym} 1020 -110 0 0 {name=mRr2p18 lab=r2p_18}
C {sg13g2_pr/rppd.sym} 1080 -140 0 0 {name=Rr2p19 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 -170 0 0 {name=lRr2p19 lab=r2p_18}
C {lab_pin.sym} 1080 -110 0 0 {name=mRr2p19 lab=r2p_19}
C {sg13g2_pr/rppd.sym} 1140 -140 0 0 {name=Rr2p20 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 -170 0 0 {name=lRr2p20 lab=r2p_19}
C {lab_pin.sym} 1140 -110 0 0 {name=mRr2p20 lab=OUTP}
T {rz 30k, p side} -300 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=Rrzp1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -50 0 0 {name=lRrzp1 lab=OUTP}
C {lab_pin.sym} 0 10 0 0 {name=mRrzp1 lab=zp}
T {rin 600k, n side} -300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rrinn1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=lRrinn1 lab=INN}
C {lab_pin.sym} 0 130 0 0 {name=mRrinn1 lab=rinn_1}
C {sg13g2_pr/rppd.sym} 60 100 0 0 {name=Rrinn2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 70 0 0 {name=lRrinn2 lab=rinn_1}
C {lab_pin.sym} 60 130 0 0 {name=mRrinn2 lab=rinn_2}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=Rrinn3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=lRrinn3 lab=rinn_2}
C {lab_pin.sym} 120 130 0 0 {name=mRrinn3 lab=rinn_3}
C {sg13g2_pr/rppd.sym} 180 100 0 0 {name=Rrinn4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 70 0 0 {name=lRrinn4 lab=rinn_3}
C {lab_pin.sym} 180 130 0 0 {name=mRrinn4 lab=rinn_4}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=Rrinn5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=lRrinn5 lab=rinn_4}
C {lab_pin.sym} 240 130 0 0 {name=mRrinn5 lab=rinn_5}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=Rrinn6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=lRrinn6 lab=rinn_5}
C {lab_pin.sym} 300 130 0 0 {name=mRrinn6 lab=rinn_6}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=Rrinn7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=lRrinn7 lab=rinn_6}
C {lab_pin.sym} 360 130 0 0 {name=mRrinn7 lab=rinn_7}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=Rrinn8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=lRrinn8 lab=rinn_7}
C {lab_pin.sym} 420 130 0 0 {name=mRrinn8 lab=rinn_8}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=Rrinn9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=lRrinn9 lab=rinn_8}
C {lab_pin.sym} 480 130 0 0 {name=mRrinn9 lab=rinn_9}
C {sg13g2_pr/rppd.sym} 540 100 0 0 {name=Rrinn10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=lRrinn10 lab=rinn_9}
C {lab_pin.sym} 540 130 0 0 {name=mRrinn10 lab=rinn_10}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=Rrinn11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=lRrinn11 lab=rinn_10}
C {lab_pin.sym} 600 130 0 0 {name=mRrinn11 lab=rinn_11}
C {sg13g2_pr/rppd.sym} 660 100 0 0 {name=Rrinn12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=lRrinn12 lab=rinn_11}
C {lab_pin.sym} 660 130 0 0 {name=mRrinn12 lab=rinn_12}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=Rrinn13 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=lRrinn13 lab=rinn_12}
C {lab_pin.sym} 720 130 0 0 {name=mRrinn13 lab=rinn_13}
C {sg13g2_pr/rppd.sym} 780 100 0 0 {name=Rrinn14 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 70 0 0 {name=lRrinn14 lab=rinn_13}
C {lab_pin.sym} 780 130 0 0 {name=mRrinn14 lab=rinn_14}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=Rrinn15 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=lRrinn15 lab=rinn_14}
C {lab_pin.sym} 840 130 0 0 {name=mRrinn15 lab=rinn_15}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=Rrinn16 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=lRrinn16 lab=rinn_15}
C {lab_pin.sym} 900 130 0 0 {name=mRrinn16 lab=rinn_16}
C {sg13g2_pr/rppd.sym} 960 100 0 0 {name=Rrinn17 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=lRrinn17 lab=rinn_16}
C {lab_pin.sym} 960 130 0 0 {name=mRrinn17 lab=rinn_17}
C {sg13g2_pr/rppd.sym} 1020 100 0 0 {name=Rrinn18 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=lRrinn18 lab=rinn_17}
C {lab_pin.sym} 1020 130 0 0 {name=mRrinn18 lab=rinn_18}
C {sg13g2_pr/rppd.sym} 1080 100 0 0 {name=Rrinn19 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=lRrinn19 lab=rinn_18}
C {lab_pin.sym} 1080 130 0 0 {name=mRrinn19 lab=rinn_19}
C {sg13g2_pr/rppd.sym} 1140 100 0 0 {name=Rrinn20 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 70 0 0 {name=lRrinn20 lab=rinn_19}
C {lab_pin.sym} 1140 130 0 0 {name=mRrinn20 lab=x1n}
T {rfb 600k, equal to rin for the 0.5 + Vin/2 transfer, n side} -300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=Rrfbn1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=lRrfbn1 lab=DACN}
C {lab_pin.sym} 0 250 0 0 {name=mRrfbn1 lab=rfbn_1}
C {sg13g2_pr/rppd.sym} 60 220 0 0 {name=Rrfbn2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 190 0 0 {name=lRrfbn2 lab=rfbn_1}
C {lab_pin.sym} 60 250 0 0 {name=mRrfbn2 lab=rfbn_2}
C {sg13g2_pr/rppd.sym} 120 220 0 0 {name=Rrfbn3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=lRrfbn3 lab=rfbn_2}
C {lab_pin.sym} 120 250 0 0 {name=mRrfbn3 lab=rfbn_3}
C {sg13g2_pr/rppd.sym} 180 220 0 0 {name=Rrfbn4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 190 0 0 {name=lRrfbn4 lab=rfbn_3}
C {lab_pin.sym} 180 250 0 0 {name=mRrfbn4 lab=rfbn_4}
C {sg13g2_pr/rppd.sym} 240 220 0 0 {name=Rrfbn5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 190 0 0 {name=lRrfbn5 lab=rfbn_4}
C {lab_pin.sym} 240 250 0 0 {name=mRrfbn5 lab=rfbn_5}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=Rrfbn6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 190 0 0 {name=lRrfbn6 lab=rfbn_5}
C {lab_pin.sym} 300 250 0 0 {name=mRrfbn6 lab=rfbn_6}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=Rrfbn7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=lRrfbn7 lab=rfbn_6}
C {lab_pin.sym} 360 250 0 0 {name=mRrfbn7 lab=rfbn_7}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=Rrfbn8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=lRrfbn8 lab=rfbn_7}
C {lab_pin.sym} 420 250 0 0 {name=mRrfbn8 lab=rfbn_8}
C {sg13g2_pr/rppd.sym} 480 220 0 0 {name=Rrfbn9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=lRrfbn9 lab=rfbn_8}
C {lab_pin.sym} 480 250 0 0 {name=mRrfbn9 lab=rfbn_9}
C {sg13g2_pr/rppd.sym} 540 220 0 0 {name=Rrfbn10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=lRrfbn10 lab=rfbn_9}
C {lab_pin.sym} 540 250 0 0 {name=mRrfbn10 lab=rfbn_10}
C {sg13g2_pr/rppd.sym} 600 220 0 0 {name=Rrfbn11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 190 0 0 {name=lRrfbn11 lab=rfbn_10}
C {lab_pin.sym} 600 250 0 0 {name=mRrfbn11 lab=rfbn_11}
C {sg13g2_pr/rppd.sym} 660 220 0 0 {name=Rrfbn12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=lRrfbn12 lab=rfbn_11}
C {lab_pin.sym} 660 250 0 0 {name=mRrfbn12 lab=rfbn_12}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=Rrfbn13 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=lRrfbn13 lab=rfbn_12}
C {lab_pin.sym} 720 250 0 0 {name=mRrfbn13 lab=rfbn_13}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=Rrfbn14 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 190 0 0 {name=lRrfbn14 lab=rfbn_13}
C {lab_pin.sym} 780 250 0 0 {name=mRrfbn14 lab=rfbn_14}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=Rrfbn15 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 190 0 0 {name=lRrfbn15 lab=rfbn_14}
C {lab_pin.sym} 840 250 0 0 {name=mRrfbn15 lab=rfbn_15}
C {sg13g2_pr/rppd.sym} 900 220 0 0 {name=Rrfbn16 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=lRrfbn16 lab=rfbn_15}
C {lab_pin.sym} 900 250 0 0 {name=mRrfbn16 lab=rfbn_16}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=Rrfbn17 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 190 0 0 {name=lRrfbn17 lab=rfbn_16}
C {lab_pin.sym} 960 250 0 0 {name=mRrfbn17 lab=rfbn_17}
C {sg13g2_pr/rppd.sym} 1020 220 0 0 {name=Rrfbn18 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=lRrfbn18 lab=rfbn_17}
C {lab_pin.sym} 1020 250 0 0 {name=mRrfbn18 lab=rfbn_18}
C {sg13g2_pr/rppd.sym} 1080 220 0 0 {name=Rrfbn19 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=lRrfbn19 lab=rfbn_18}
C {lab_pin.sym} 1080 250 0 0 {name=mRrfbn19 lab=rfbn_19}
C {sg13g2_pr/rppd.sym} 1140 220 0 0 {name=Rrfbn20 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 190 0 0 {name=lRrfbn20 lab=rfbn_19}
C {lab_pin.sym} 1140 250 0 0 {name=mRrfbn20 lab=x1n}
T {rsh 360k, x1 near 0.30 V, n side} -300 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=Rrshn1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=lRrshn1 lab=x1n}
C {lab_pin.sym} 0 370 0 0 {name=mRrshn1 lab=rshn_1}
C {sg13g2_pr/rppd.sym} 60 340 0 0 {name=Rrshn2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 310 0 0 {name=lRrshn2 lab=rshn_1}
C {lab_pin.sym} 60 370 0 0 {name=mRrshn2 lab=rshn_2}
C {sg13g2_pr/rppd.sym} 120 340 0 0 {name=Rrshn3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=lRrshn3 lab=rshn_2}
C {lab_pin.sym} 120 370 0 0 {name=mRrshn3 lab=rshn_3}
C {sg13g2_pr/rppd.sym} 180 340 0 0 {name=Rrshn4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 310 0 0 {name=lRrshn4 lab=rshn_3}
C {lab_pin.sym} 180 370 0 0 {name=mRrshn4 lab=rshn_4}
C {sg13g2_pr/rppd.sym} 240 340 0 0 {name=Rrshn5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 310 0 0 {name=lRrshn5 lab=rshn_4}
C {lab_pin.sym} 240 370 0 0 {name=mRrshn5 lab=rshn_5}
C {sg13g2_pr/rppd.sym} 300 340 0 0 {name=Rrshn6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 310 0 0 {name=lRrshn6 lab=rshn_5}
C {lab_pin.sym} 300 370 0 0 {name=mRrshn6 lab=rshn_6}
C {sg13g2_pr/rppd.sym} 360 340 0 0 {name=Rrshn7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 310 0 0 {name=lRrshn7 lab=rshn_6}
C {lab_pin.sym} 360 370 0 0 {name=mRrshn7 lab=rshn_7}
C {sg13g2_pr/rppd.sym} 420 340 0 0 {name=Rrshn8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=lRrshn8 lab=rshn_7}
C {lab_pin.sym} 420 370 0 0 {name=mRrshn8 lab=rshn_8}
C {sg13g2_pr/rppd.sym} 480 340 0 0 {name=Rrshn9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 310 0 0 {name=lRrshn9 lab=rshn_8}
C {lab_pin.sym} 480 370 0 0 {name=mRrshn9 lab=rshn_9}
C {sg13g2_pr/rppd.sym} 540 340 0 0 {name=Rrshn10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 310 0 0 {name=lRrshn10 lab=rshn_9}
C {lab_pin.sym} 540 370 0 0 {name=mRrshn10 lab=rshn_10}
C {sg13g2_pr/rppd.sym} 600 340 0 0 {name=Rrshn11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 310 0 0 {name=lRrshn11 lab=rshn_10}
C {lab_pin.sym} 600 370 0 0 {name=mRrshn11 lab=rshn_11}
C {sg13g2_pr/rppd.sym} 660 340 0 0 {name=Rrshn12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 310 0 0 {name=lRrshn12 lab=rshn_11}
C {lab_pin.sym} 660 370 0 0 {name=mRrshn12 lab=VSS}
T {r2 600k, n side} -300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=Rr2n1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 430 0 0 {name=lRr2n1 lab=x1n}
C {lab_pin.sym} 0 490 0 0 {name=mRr2n1 lab=r2n_1}
C {sg13g2_pr/rppd.sym} 60 460 0 0 {name=Rr2n2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 430 0 0 {name=lRr2n2 lab=r2n_1}
C {lab_pin.sym} 60 490 0 0 {name=mRr2n2 lab=r2n_2}
C {sg13g2_pr/rppd.sym} 120 460 0 0 {name=Rr2n3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=lRr2n3 lab=r2n_2}
C {lab_pin.sym} 120 490 0 0 {name=mRr2n3 lab=r2n_3}
C {sg13g2_pr/rppd.sym} 180 460 0 0 {name=Rr2n4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 430 0 0 {name=lRr2n4 lab=r2n_3}
C {lab_pin.sym} 180 490 0 0 {name=mRr2n4 lab=r2n_4}
C {sg13g2_pr/rppd.sym} 240 460 0 0 {name=Rr2n5 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 240 430 0 0 {name=lRr2n5 lab=r2n_4}
C {lab_pin.sym} 240 490 0 0 {name=mRr2n5 lab=r2n_5}
C {sg13g2_pr/rppd.sym} 300 460 0 0 {name=Rr2n6 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 300 430 0 0 {name=lRr2n6 lab=r2n_5}
C {lab_pin.sym} 300 490 0 0 {name=mRr2n6 lab=r2n_6}
C {sg13g2_pr/rppd.sym} 360 460 0 0 {name=Rr2n7 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 430 0 0 {name=lRr2n7 lab=r2n_6}
C {lab_pin.sym} 360 490 0 0 {name=mRr2n7 lab=r2n_7}
C {sg13g2_pr/rppd.sym} 420 460 0 0 {name=Rr2n8 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=lRr2n8 lab=r2n_7}
C {lab_pin.sym} 420 490 0 0 {name=mRr2n8 lab=r2n_8}
C {sg13g2_pr/rppd.sym} 480 460 0 0 {name=Rr2n9 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 430 0 0 {name=lRr2n9 lab=r2n_8}
C {lab_pin.sym} 480 490 0 0 {name=mRr2n9 lab=r2n_9}
C {sg13g2_pr/rppd.sym} 540 460 0 0 {name=Rr2n10 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=lRr2n10 lab=r2n_9}
C {lab_pin.sym} 540 490 0 0 {name=mRr2n10 lab=r2n_10}
C {sg13g2_pr/rppd.sym} 600 460 0 0 {name=Rr2n11 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 430 0 0 {name=lRr2n11 lab=r2n_10}
C {lab_pin.sym} 600 490 0 0 {name=mRr2n11 lab=r2n_11}
C {sg13g2_pr/rppd.sym} 660 460 0 0 {name=Rr2n12 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=lRr2n12 lab=r2n_11}
C {lab_pin.sym} 660 490 0 0 {name=mRr2n12 lab=r2n_12}
C {sg13g2_pr/rppd.sym} 720 460 0 0 {name=Rr2n13 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=lRr2n13 lab=r2n_12}
C {lab_pin.sym} 720 490 0 0 {name=mRr2n13 lab=r2n_13}
C {sg13g2_pr/rppd.sym} 780 460 0 0 {name=Rr2n14 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 430 0 0 {name=lRr2n14 lab=r2n_13}
C {lab_pin.sym} 780 490 0 0 {name=mRr2n14 lab=r2n_14}
C {sg13g2_pr/rppd.sym} 840 460 0 0 {name=Rr2n15 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 430 0 0 {name=lRr2n15 lab=r2n_14}
C {lab_pin.sym} 840 490 0 0 {name=mRr2n15 lab=r2n_15}
C {sg13g2_pr/rppd.sym} 900 460 0 0 {name=Rr2n16 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=lRr2n16 lab=r2n_15}
C {lab_pin.sym} 900 490 0 0 {name=mRr2n16 lab=r2n_16}
C {sg13g2_pr/rppd.sym} 960 460 0 0 {name=Rr2n17 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 960 430 0 0 {name=lRr2n17 lab=r2n_16}
C {lab_pin.sym} 960 490 0 0 {name=mRr2n17 lab=r2n_17}
C {sg13g2_pr/rppd.sym} 1020 460 0 0 {name=Rr2n18 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=lRr2n18 lab=r2n_17}
C {lab_pin.sym} 1020 490 0 0 {name=mRr2n18 lab=r2n_18}
C {sg13g2_pr/rppd.sym} 1080 460 0 0 {name=Rr2n19 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1080 430 0 0 {name=lRr2n19 lab=r2n_18}
C {lab_pin.sym} 1080 490 0 0 {name=mRr2n19 lab=r2n_19}
C {sg13g2_pr/rppd.sym} 1140 460 0 0 {name=Rr2n20 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1140 430 0 0 {name=lRr2n20 lab=r2n_19}
C {lab_pin.sym} 1140 490 0 0 {name=mRr2n20 lab=OUTN}
T {rz 30k, n side} -300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=Rrzn1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=lRrzn1 lab=OUTN}
C {lab_pin.sym} 0 610 0 0 {name=mRrzn1 lab=zn}
T {dummy strips at the ends of the resistor array} -300 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=Rdummy1 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=lRdummy1 lab=VSS}
C {lab_pin.sym} 0 730 0 0 {name=mRdummy1 lab=VSS}
C {sg13g2_pr/rppd.sym} 60 700 0 0 {name=Rdummy2 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 60 670 0 0 {name=lRdummy2 lab=VSS}
C {lab_pin.sym} 60 730 0 0 {name=mRdummy2 lab=VSS}
C {sg13g2_pr/rppd.sym} 120 700 0 0 {name=Rdummy3 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=lRdummy3 lab=VSS}
C {lab_pin.sym} 120 730 0 0 {name=mRdummy3 lab=VSS}
C {sg13g2_pr/rppd.sym} 180 700 0 0 {name=Rdummy4 w=0.5e-6 l=58.80e-6 m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 180 670 0 0 {name=lRdummy4 lab=VSS}
C {lab_pin.sym} 180 730 0 0 {name=mRdummy4 lab=VSS}
T {c1, 60 pF between x1p and x1n, 7.5 pF units, top plate first} -300 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=C1 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=lc1 lab=x1p}
C {lab_pin.sym} 0 890 0 0 {name=mc1 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 120 860 0 0 {name=C2 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=lc2 lab=x1p}
C {lab_pin.sym} 120 890 0 0 {name=mc2 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 240 860 0 0 {name=C3 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 830 0 0 {name=lc3 lab=x1p}
C {lab_pin.sym} 240 890 0 0 {name=mc3 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 360 860 0 0 {name=C4 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 830 0 0 {name=lc4 lab=x1p}
C {lab_pin.sym} 360 890 0 0 {name=mc4 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 480 860 0 0 {name=C5 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 830 0 0 {name=lc5 lab=x1n}
C {lab_pin.sym} 480 890 0 0 {name=mc5 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 600 860 0 0 {name=C6 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 830 0 0 {name=lc6 lab=x1n}
C {lab_pin.sym} 600 890 0 0 {name=mc6 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 720 860 0 0 {name=C7 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=lc7 lab=x1n}
C {lab_pin.sym} 720 890 0 0 {name=mc7 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 840 860 0 0 {name=C8 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 830 0 0 {name=lc8 lab=x1n}
C {lab_pin.sym} 840 890 0 0 {name=mc8 lab=x1p}
T {c2, 60 pF between zp and zn, 7.5 pF units, top plate first} -300 960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1020 0 0 {name=C9 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 990 0 0 {name=lc9 lab=zp}
C {lab_pin.sym} 0 1050 0 0 {name=mc9 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 120 1020 0 0 {name=C10 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 990 0 0 {name=lc10 lab=zp}
C {lab_pin.sym} 120 1050 0 0 {name=mc10 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 240 1020 0 0 {name=C11 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 990 0 0 {name=lc11 lab=zp}
C {lab_pin.sym} 240 1050 0 0 {name=mc11 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 360 1020 0 0 {name=C12 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 990 0 0 {name=lc12 lab=zp}
C {lab_pin.sym} 360 1050 0 0 {name=mc12 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 480 1020 0 0 {name=C13 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 990 0 0 {name=lc13 lab=zn}
C {lab_pin.sym} 480 1050 0 0 {name=mc13 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 600 1020 0 0 {name=C14 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 990 0 0 {name=lc14 lab=zn}
C {lab_pin.sym} 600 1050 0 0 {name=mc14 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 720 1020 0 0 {name=C15 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=lc15 lab=zn}
C {lab_pin.sym} 720 1050 0 0 {name=mc15 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 840 1020 0 0 {name=C16 model=cap_cmim w=70.66e-6 l=70.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 990 0 0 {name=lc16 lab=zn}
C {lab_pin.sym} 840 1050 0 0 {name=mc16 lab=zp}
