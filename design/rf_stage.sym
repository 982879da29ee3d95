v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=RFIN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VB1 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=TAILP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=TAILN dir=out}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -140 -20 -100 -20 {}
T {RFIN} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {VB1} -95 14 0 0 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {TAILP} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {TAILN} 95 14 0 1 0.2 0.2 {}
L 4 0 60 0 100 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
B 4 -100 -60 100 60 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 64 0 0 0.2 0.2 {}
