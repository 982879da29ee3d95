v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gilbert switching quad} 0 -200 0 0 0.4 0.4 {}
T {Nx=2: best switching factor of Nx 1, 2 and 4. Keep QA to QD identical for the common-centroid array.} 0 -160 0 0 0.2 0.2 {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=QBP}
C {iopin.sym} -160 -20 0 0 {name=p2 lab=QBN}
C {iopin.sym} -160 20 0 0 {name=p3 lab=TAILP}
C {iopin.sym} -160 60 0 0 {name=p4 lab=TAILN}
C {iopin.sym} -160 100 0 0 {name=p5 lab=XP}
C {iopin.sym} -160 140 0 0 {name=p6 lab=XN}
C {iopin.sym} -160 180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=QBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAILP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=XN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=QBN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAILP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=XN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=QBP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAILN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=XP}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=QBN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAILN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
