v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=LOP dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=LON dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VLO dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=BQP dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=BQN dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=NB dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=QBP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=QBN dir=inout}
T {@symname} -40 -160 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
T {LOP} -75 -67 0 0 0.15 0.15 {}
T {LON} -75 -47 0 0 0.15 0.15 {}
T {VLO} -75 -7 0 0 0.15 0.15 {}
T {BQP} -75 33 0 0 0.15 0.15 {}
T {BQN} -75 53 0 0 0.15 0.15 {}
T {NB} -75 93 0 0 0.15 0.15 {}
T {QBP} 50 -27 0 0 0.15 0.15 {}
T {QBN} 50 13 0 0 0.15 0.15 {}
