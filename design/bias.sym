v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VSS dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=IREF dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=VB1 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=VBQ dir=out}
B 5 137.5 17.5 142.5 22.5 {name=VLO dir=out}
B 5 137.5 57.5 142.5 62.5 {name=NB dir=out}
L 4 -140 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {VSS} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {IREF} -95 14 0 0 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {VB1} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {VBQ} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {VLO} 95 14 0 1 0.2 0.2 {}
L 4 100 60 140 60 {}
T {NB} 95 54 0 1 0.2 0.2 {}
B 4 -100 -100 100 100 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 104 0 0 0.2 0.2 {}
