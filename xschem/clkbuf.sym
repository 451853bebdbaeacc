v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -77 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {VSS} -75 -57 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CLK dir=in}
L 4 -100 -30 -80 -30 {}
T {CLK} -75 -37 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=CKM0 dir=out}
L 4 80 -70 100 -70 {}
T {CKM0} 75 -77 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=CKM1 dir=out}
L 4 80 -50 100 -50 {}
T {CKM1} 75 -57 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=CKM2 dir=out}
L 4 80 -30 100 -30 {}
T {CKM2} 75 -37 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=CKM3 dir=out}
L 4 80 -10 100 -10 {}
T {CKM3} 75 -17 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=CKMB0 dir=out}
L 4 80 10 100 10 {}
T {CKMB0} 75 3 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=CKMB1 dir=out}
L 4 80 30 100 30 {}
T {CKMB1} 75 23 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=CKMB2 dir=out}
L 4 80 50 100 50 {}
T {CKMB2} 75 43 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=CKMB3 dir=out}
L 4 80 70 100 70 {}
T {CKMB3} 75 63 0 1 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.25 0.25 {}
T {@name} -80 95 0 0 0.2 0.2 {}
