v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gilbert switching quad} 0 -200 0 0 0.4 0.4 {}
T {Two Nx=1 units per device: each unit draws its own area, so two halve the mismatch power of one Nx=2 device of the same emitter area. Two Nx=2 units switched a little better (k_lo 0.978 against 0.976), but their emitters loaded the RF stage tails and took the low-gain IIP3 at slow_cold to 0.17 dBm. Keep all eight units identical for the common-centroid array.} 0 -160 0 0 0.2 0.2 {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=QBP}
C {iopin.sym} -160 -20 0 0 {name=p2 lab=QBN}
C {iopin.sym} -160 20 0 0 {name=p3 lab=TAILP}
C {iopin.sym} -160 60 0 0 {name=p4 lab=TAILN}
C {iopin.sym} -160 100 0 0 {name=p5 lab=XP}
C {iopin.sym} -160 140 0 0 {name=p6 lab=XN}
C {iopin.sym} -160 180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=QBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAILP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=QBP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAILP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=XN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=QBN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAILP}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=XN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=QBN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAILP}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=QBP}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=TAILN}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=QBP}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=TAILN}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=XP}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=QBN}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=TAILN}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=XP}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=QBN}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=TAILN}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
