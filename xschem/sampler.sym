v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
L 4 -100 -50 -80 -50 {}
T {VDD} -75 -57 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -37 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D dir=in}
L 4 -100 -10 -80 -10 {}
T {D} -75 -17 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=DB dir=in}
L 4 -100 10 -80 10 {}
T {DB} -75 3 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CKM dir=in}
L 4 -100 30 -80 30 {}
T {CKM} -75 23 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CKMB dir=in}
L 4 -100 50 -80 50 {}
T {CKMB} -75 43 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=Q dir=out}
L 4 80 -50 100 -50 {}
T {Q} 75 -57 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 75 0 0 0.2 0.2 {}
