v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode, 50 uA from IREF} 100 -12 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R1 w=1u l=7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 -70 0 0 {name=l6 sig_type=std_logic lab=NB}
T {about 2 kohm, filters NB with C1} 600 -112 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 130 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {about 2 pF} 600 88 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 100 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {50 uA into the pMOS diode} 1100 88 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 -200 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 -230 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {pMOS diode} 1100 -212 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M4 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l17 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1480 -200 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 -230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {3x copy, I0/4 = 150 uA, saturated down to 0.45 V} 1600 -212 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 70 0 1 {name=l21 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Nx=1 at I0/4, same density as Q1 of rf_stage} 1600 88 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 240 0 0 {name=RR1 w=2.5u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 210 0 0 {name=l25 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1500 270 0 0 {name=l26 sig_type=std_logic lab=mid}
T {4x RE1, about 200 ohm} 1600 228 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 370 0 1 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1480 400 0 0 {name=l28 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 430 0 1 {name=l29 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1520 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Nx=1 at I0/4, same density as Q2 of rf_stage} 1600 388 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 540 0 0 {name=RR2 w=2.5u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 510 0 0 {name=l31 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1500 570 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {4x RE2, about 200 ohm} 1600 528 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 0 {name=l33 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 2000 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {about 1 pF} 2100 88 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2500 -200 0 0 {name=R2 w=2u l=8.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -170 0 0 {name=l36 sig_type=std_logic lab=VBQ}
T {VBQ = VDD - 0.12 V at 100 uA plus quad base current} 2600 -212 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l37 sig_type=std_logic lab=VBQ}
C {lab_pin.sym} 2480 100 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2520 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {two units, 100 uA} 2600 88 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3000 100 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=l41 sig_type=std_logic lab=VBQ}
C {lab_pin.sym} 3000 130 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {about 2 pF} 3100 88 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3500 -200 0 0 {name=R3 w=2u l=10.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3500 -170 0 0 {name=l44 sig_type=std_logic lab=VLO}
T {VLO = VDD - 0.15 V at 100 uA plus follower base current} 3600 -212 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 100 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=l45 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 3480 100 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3520 130 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {two units, 100 uA} 3600 88 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4000 100 0 0 {name=C4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 70 0 0 {name=l49 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 4000 130 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {about 2 pF} 4100 88 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4500 -200 0 0 {name=R4 w=0.5u l=365u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 -230 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4500 -170 0 0 {name=l52 sig_type=std_logic lab=floor}
T {about 190 kohm: a floor of 4 to 12 uA into M1 while IREF is absent,
0.1 to 0.25 of the normal bias, keeps Q1 and Q4 at 1.35 V or less} 4600 -212 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 100 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l53 sig_type=std_logic lab=floor}
C {lab_pin.sym} 4480 100 0 0 {name=l54 sig_type=std_logic lab=on}
C {lab_pin.sym} 4520 130 0 1 {name=l55 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4520 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {floor switch, fully on below R4's current,
gate 0.5 V or more under its source once IREF is present} 4600 88 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 100 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 70 0 1 {name=l57 sig_type=std_logic lab=on}
C {lab_pin.sym} 4980 100 0 0 {name=l58 sig_type=std_logic lab=NB}
C {lab_pin.sym} 5020 130 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {0.1x copy of M1 senses the reference current} 5100 88 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5000 -200 0 0 {name=R5 w=0.5u l=960u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 -230 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5000 -170 0 0 {name=l62 sig_type=std_logic lab=on}
T {about 490 kohm: M8 pulls ON low above 17 to 27 uA of reference,
well under 50 uA, so IREF always turns the floor off;
costs VDD/R5, about 5 uA, once IREF is present} 5100 -212 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 100 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 70 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5480 100 0 0 {name=l64 sig_type=std_logic lab=on}
C {lab_pin.sym} 5520 130 0 1 {name=l65 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 5520 100 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {follower lifts VB1 with VDD while the mirrors still charge NB,
so Q1 conducts and holds the tails down during the ramp;
off (gate 1.3 V under VB1) once IREF is present} 5600 88 0 0 0.3 0.3 {}
C {iopin.sym} -200 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=IREF}
C {opin.sym} -200 -360 0 0 {name=p4 lab=VB1}
C {opin.sym} -200 -320 0 0 {name=p5 lab=VBQ}
C {opin.sym} -200 -280 0 0 {name=p6 lab=VLO}
C {opin.sym} -200 -240 0 0 {name=p7 lab=NB}
T {Mixer bias} -300 -700 0 0 0.6 0.6 {}
