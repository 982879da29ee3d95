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
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=QBP dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=QBN dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TAILP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=TAILN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=XP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=XN dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.2 0.2 {}
T {QBP} -75 -47 0 0 0.15 0.15 {}
T {QBN} -75 -27 0 0 0.15 0.15 {}
T {TAILP} -75 13 0 0 0.15 0.15 {}
T {TAILN} -75 33 0 0 0.15 0.15 {}
T {XP} 55 -27 0 0 0.15 0.15 {}
T {XN} 55 13 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
