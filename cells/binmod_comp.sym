v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 80 -60 100 -60 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 80 60 100 60 {}
L 7 -100 60 -80 60 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OAIP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OAIN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=LP dir=out}
B 5 97.5 57.5 102.5 62.5 {name=LN dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=DONE dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {INP} -75 -68 0 0 0.2 0.2 {}
T {INN} -75 -28 0 0 0.2 0.2 {}
T {CLK} -75 12 0 0 0.2 0.2 {}
T {OAIP} 45 -68 0 0 0.2 0.2 {}
T {OAIN} 45 -28 0 0 0.2 0.2 {}
T {LP} 55 12 0 0 0.2 0.2 {}
T {LN} 55 52 0 0 0.2 0.2 {}
T {DONE} -75 52 0 0 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} -15 62 0 0 0.2 0.2 {}
T {@symname} -60 30 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
