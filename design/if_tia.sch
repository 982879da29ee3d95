v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL1P w=2u l=2.56u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=XP}
T {365 ohm, 0.22 V
at 0.6 mA of the quad,
so the quad Vbc stays
under 0.5 V at -10 dBm} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RL2P w=8u l=4.55u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=YP}
T {156 ohm, 0.25 V at 1.6 mA
keep under 0.55 V at the
whole tail for Q7 Vce
in overload} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 440 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 280 410 0 0 {name=l5 sig_type=std_logic lab=YP}
C {lab_pin.sym} 240 440 0 0 {name=l6 sig_type=std_logic lab=XP}
C {lab_pin.sym} 280 470 0 0 {name=l7 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 280 440 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Nx=6 keeps re
and rb out of the loop} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RFHP w=1u l=3.21u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l9 sig_type=std_logic lab=YP}
C {lab_pin.sym} 520 250 0 0 {name=l10 sig_type=std_logic lab=XP}
T {900 ohm sets
570 ohm in high gain} 550 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=CFHP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 190 0 0 {name=l11 sig_type=std_logic lab=YP}
C {lab_pin.sym} 780 250 0 0 {name=l12 sig_type=std_logic lab=XP}
T {about 100 fF: with RFH a pole
near 1.8 GHz, which takes the
quad's LO leakage at IF down
8 dB for 0.4 dB at 500 MHz} 810 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MSWP w=150u l=0.4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l13 sig_type=std_logic lab=LOWP}
C {lab_pin.sym} 500 660 0 0 {name=l14 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 540 630 0 0 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 540 660 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {about 46 ohm on
pMOS because X sits
0.25 V below VDD} 550 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 660 0 0 {name=RFLP w=2u l=1.67u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l17 sig_type=std_logic lab=YP}
C {lab_pin.sym} 780 690 0 0 {name=l18 sig_type=std_logic lab=LOWP}
T {250 ohm
RFH || (RFL + Ron) = 223 ohm,
with RSH it centres low gain
in its window} 810 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 660 0 0 {name=CFLP w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l19 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1040 690 0 0 {name=l20 sig_type=std_logic lab=LOWP}
T {38 fF phase lead
in low gain} 1070 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 220 0 0 {name=CYP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l21 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1040 250 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {estimated wire load} 1070 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 220 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1320 190 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 220 0 0 {name=l24 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1320 250 0 0 {name=l25 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1320 220 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Nx=6 follower} 1330 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=MEFP w=120u l=1u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l27 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1280 660 0 0 {name=l28 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 690 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 660 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1.2 mA sink} 1330 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1100 0 0 {name=RGP w=0.5u l=12.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l31 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 520 1130 0 0 {name=l32 sig_type=std_logic lab=GATEP}
T {6.4 kohm slows the gate
edge to about 4.5 ns. A faster
edge kicks X and Y with
the channel charge} 550 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RL1N w=2u l=2.56u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 30 0 0 {name=l34 sig_type=std_logic lab=XN}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RL2N w=8u l=4.55u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l36 sig_type=std_logic lab=YN}
C {sg13g2_pr/npn13G2.sym} 1820 440 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1840 410 0 0 {name=l37 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1800 440 0 0 {name=l38 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1840 470 0 0 {name=l39 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 1840 440 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2080 220 0 0 {name=RFHN w=1u l=3.21u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 190 0 0 {name=l41 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2080 250 0 0 {name=l42 sig_type=std_logic lab=XN}
C {sg13g2_pr/cap_cmim.sym} 2340 220 0 0 {name=CFHN w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 190 0 0 {name=l43 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2340 250 0 0 {name=l44 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 660 0 0 {name=MSWN w=150u l=0.4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 0 {name=l45 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 2060 660 0 0 {name=l46 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 2100 630 0 0 {name=l47 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2100 660 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2340 660 0 0 {name=RFLN w=2u l=1.67u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2340 630 0 0 {name=l49 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2340 690 0 0 {name=l50 sig_type=std_logic lab=LOWN}
C {sg13g2_pr/cap_cmim.sym} 2600 660 0 0 {name=CFLN w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 630 0 0 {name=l51 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2600 690 0 0 {name=l52 sig_type=std_logic lab=LOWN}
C {sg13g2_pr/cap_cpara.sym} 2600 220 0 0 {name=CYN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2600 190 0 0 {name=l53 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2600 250 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2860 220 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2880 190 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 220 0 0 {name=l56 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2880 250 0 0 {name=l57 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 2880 220 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 660 0 0 {name=MEFN w=120u l=1u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 630 0 0 {name=l59 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 2840 660 0 0 {name=l60 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2880 690 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 660 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2080 1100 0 0 {name=RGN w=0.5u l=12.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 1070 0 0 {name=l63 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2080 1130 0 0 {name=l64 sig_type=std_logic lab=GATEN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=MTAIL w=320u l=1u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l65 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 1280 1100 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 1130 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1100 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {3.2 mA tail: in low gain the
pair then covers the IF current
up to about -4 dBm. Take it from
the budget, not the followers:
at 0.8 mA they distort the sum
products into the IF load} 1330 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MINV1P w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l69 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} -20 1100 0 0 {name=l70 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 20 1070 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {GAIN buffer
switches on in low gain} 30 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MINV1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l73 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} -20 1320 0 0 {name=l74 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 20 1350 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1100 0 0 {name=MINV2P w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l77 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 1100 0 0 {name=l78 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} 280 1070 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 0 {name=MINV2N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l81 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 1320 0 0 {name=l82 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} 280 1350 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1100 0 0 {name=MSH w=60u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l85 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 1800 1100 0 0 {name=l86 sig_type=std_logic lab=GATES}
C {lab_pin.sym} 1840 1130 0 0 {name=l87 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 1840 1100 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {low-gain shunt switch,
about 114 ohm on} 1850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 1100 0 0 {name=RSHP w=2u l=0.78u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2340 1070 0 0 {name=l89 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2340 1130 0 0 {name=l90 sig_type=std_logic lab=SHP}
T {133 ohm each side, RSH =
380 ohm with Ron across X.
In low gain it takes part of
the quad current, so that an
overload past the pair's tail
runs mostly into RSH and not
through RF into RL2. A lower
RSH takes the loop gain under 1} 2370 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 1100 0 0 {name=RSHN w=2u l=0.78u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2600 1070 0 0 {name=l91 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2600 1130 0 0 {name=l92 sig_type=std_logic lab=SHN}
C {sg13g2_pr/rppd.sym} 2860 1100 0 0 {name=RGS w=0.5u l=12.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2860 1070 0 0 {name=l93 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2860 1130 0 0 {name=l94 sig_type=std_logic lab=GATES}
T {6.4 kohm, as RGP} 2890 1140 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=XP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=XN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=GAIN}
C {ipin.sym} -300 200 0 0 {name=p6 lab=NB}
C {opin.sym} -300 240 0 0 {name=p7 lab=IFP}
C {opin.sym} -300 280 0 0 {name=p8 lab=IFN}
T {Transimpedance sizing} 0 1560 0 0 0.25 0.25 {}
T {Z_T = A (gm - 1/RF) / (1/(RL1 RL2) + (1/RL1 + 1/RL2 + gm) / RF) per side, with gm of Q5 after re and rb} 0 1590 0 0 0.25 0.25 {}
T {and A = 0.95 the follower gain into 500 ohm. The -1/RF term is the current fed forward through RF into RL2.} 0 1620 0 0 0.25 0.25 {}
T {RF T/(1+T) reads about 10% high in high gain, so size RF from Z_T. In low gain RSH divides the current at X, so size RFL and RSH by simulation.} 0 1650 0 0 0.25 0.25 {}
T {IFP rises when more current is drawn from XP.} 0 1680 0 0 0.25 0.25 {}
