v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path mixer.sym]]/../build/netlist/micromixer.spice])"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RFIN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LON dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=IFP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IFN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=IREF dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=GAIN dir=in}
L 7 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {RFIN} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {LOP} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {LON} -75 -6 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
T {IFP} 75 -26 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
T {IFN} 75 14 0 1 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {IREF} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {GAIN} -75 54 0 0 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.25 0.25 {}
