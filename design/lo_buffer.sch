v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} 0 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=LOP}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=LON}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VLO}
C {iopin.sym} -200 0 0 0 {name=p6 lab=BQP}
C {iopin.sym} -200 40 0 0 {name=p7 lab=BQN}
C {iopin.sym} -200 80 0 0 {name=p8 lab=NB}
C {iopin.sym} -200 120 0 0 {name=p9 lab=QBP}
C {iopin.sym} -200 160 0 0 {name=p10 lab=QBN}
T {terminations} 0 -270 0 0 0.3 0.3 {}
T {15 plus 35 ohm per side, 100 ohm differential. The followers take the LO from the tap at 0.7 of the port swing, because the quad tails swing with the LO at twice its rate and their capacitance costs low-gain IIP3 (about 2 dB at the full swing).} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RTAP w=20e-6 l=0.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l1 lab=LOP}
C {lab_pin.sym} 0 -130 0 0 {name=l2 lab=TAPP}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTBP w=10e-6 l=1.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l33 lab=TAPP}
C {lab_pin.sym} 0 30 0 0 {name=l34 lab=VLO}
C {sg13g2_pr/rppd.sym} 160 -160 0 0 {name=RTAN w=20e-6 l=0.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -190 0 0 {name=l3 lab=LON}
C {lab_pin.sym} 160 -130 0 0 {name=l4 lab=TAPN}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=RTBN w=10e-6 l=1.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l35 lab=TAPN}
C {lab_pin.sym} 160 30 0 0 {name=l36 lab=VLO}
T {followers} 400 -270 0 0 0.3 0.3 {}
T {Nx=2: Vce is 0.15 V plus Vbe plus the LO swing, so it does not follow VDD. About 1.25 V at -20 C.} 400 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -160 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -190 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -160 0 0 {name=l6 lab=TAPP}
C {lab_pin.sym} 420 -130 0 0 {name=l7 lab=EP}
C {lab_pin.sym} 420 -160 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -160 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -190 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=l10 lab=TAPN}
C {lab_pin.sym} 620 -130 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 620 -160 0 0 {name=l12 lab=VSS}
T {follower sinks} 400 -60 0 0 0.3 0.3 {}
T {w=60u ng=12: 12 copies of the 50 uA reference, 0.6 mA per side.} 400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MSP l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l13 lab=EP}
C {lab_pin.sym} 380 40 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 420 70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 40 0 0 {name=MSN l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 580 40 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 620 70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 40 0 0 {name=l20 lab=VSS}
T {wire loads, emitter to coupling cap} 800 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 -160 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 -190 0 0 {name=l21 lab=EP}
C {lab_pin.sym} 800 -130 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 -160 0 0 {name=CWN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 960 -190 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 960 -130 0 0 {name=l24 lab=VSS}
T {coupling caps} 800 -60 0 0 0.3 0.3 {}
T {26u x 26u: about 1 pF. The bottom plate (c1) faces the low-impedance emitter.} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 40 0 0 {name=CCP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l25 lab=QBP}
C {lab_pin.sym} 800 70 0 0 {name=l26 lab=EP}
C {sg13g2_pr/cap_cmim.sym} 960 40 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 10 0 0 {name=l27 lab=QBN}
C {lab_pin.sym} 960 70 0 0 {name=l28 lab=EN}
T {quad base bias} 1200 -270 0 0 0.3 0.3 {}
T {w=1u l=11.3u: 3 kohm, far above the 40 ohm of the coupling cap at the LO.} 1200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -160 0 0 {name=RBP w=1e-6 l=11.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -190 0 0 {name=l29 lab=BQP}
C {lab_pin.sym} 1200 -130 0 0 {name=l30 lab=QBP}
C {sg13g2_pr/rppd.sym} 1360 -160 0 0 {name=RBN w=1e-6 l=11.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -190 0 0 {name=l31 lab=BQN}
C {lab_pin.sym} 1360 -130 0 0 {name=l32 lab=QBN}
