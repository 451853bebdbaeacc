v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -80 -10 80 -10 {}
L 4 -80 140 80 140 {}
L 4 -80 -10 -80 140 {}
L 4 80 -10 80 140 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 80 10 100 10 {}
T {VDD} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
L 4 -100 10 -80 10 {}
T {VBP} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBN dir=in}
L 4 -100 30 -80 30 {}
T {VBN} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=INP dir=in}
L 4 -100 50 -80 50 {}
T {INP} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=INN dir=in}
L 4 -100 70 -80 70 {}
T {INN} -75 64 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=OUTP dir=out}
L 4 80 50 100 50 {}
T {OUTP} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=OUTN dir=out}
L 4 80 70 100 70 {}
T {OUTN} 75 64 0 1 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=PRE dir=in}
L 4 -100 90 -80 90 {}
T {PRE} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=PREB dir=in}
L 4 -100 110 -80 110 {}
T {PREB} -75 104 0 0 0.2 0.2 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
