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
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 80 10 100 10 {}
T {VDD} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INP dir=in}
L 4 -100 10 -80 10 {}
T {INP} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
L 4 -100 30 -80 30 {}
T {INN} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CKMB dir=in}
L 4 -100 50 -80 50 {}
T {CKMB} -75 44 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=D dir=out}
L 4 80 50 100 50 {}
T {D} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=DB dir=out}
L 4 80 70 100 70 {}
T {DB} 75 64 0 1 0.2 0.2 {}
T {@symname} -40 95 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
