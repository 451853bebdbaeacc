v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDDH dir=inout}
L 4 -120 0 -100 0 {}
T {VDDH} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=INP dir=in}
L 4 -120 40 -100 40 {}
T {INP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INN dir=in}
L 4 -120 60 -100 60 {}
T {INN} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=IBIAS dir=in}
L 4 -120 80 -100 80 {}
T {IBIAS} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IA dir=out}
L 4 100 0 120 0 {}
T {IA} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=IB dir=out}
L 4 100 20 120 20 {}
T {IB} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=KA dir=out}
L 4 100 40 120 40 {}
T {KA} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=KB dir=out}
L 4 100 60 120 60 {}
T {KB} 95 54 0 1 0.2 0.2 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
