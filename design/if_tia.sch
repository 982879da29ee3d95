v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MLP w=1000u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {X current source, 0.6 mA at 0.25 V of Vsd.
Its r_o is most of RX. At 1000 um it stays
saturated at 0.22 V, hot with bcs resistors,
and T is 5.1 at the crossing ss_res_bcs_hot,
4.6 at 500 um. L = 0.5 um keeps the gate
area, the load on PG, half of L = 1 um. PG
sets it} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=YP}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=XP}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Q5A to Q5C, three Nx=10 per side:
their re and rb cost T about 10%.
The third raised T by 4% at the
crossing ss_res_bcs_hot} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=YP}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=XP}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RL2P w=8u l=4.55u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 30 0 0 {name=l14 sig_type=std_logic lab=YP}
T {156 ohm, 0.25 V at 1.6 mA; keep
under 0.55 V at the whole tail
for Q7 Vce in overload} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RFHP w=1u l=1.71u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l15 sig_type=std_logic lab=YP}
C {lab_pin.sym} 0 470 0 0 {name=l16 sig_type=std_logic lab=FHP}
T {475 ohm, RF = 600 ohm with MLH: 16 dB of
high gain, and the loop holds 0.66 mA of
IF current, so that X and the quad tails
stay up at -10 dBm (Q1 Vce 0.34 V, not
0.28 V at 900 ohm, slow_cold at -20 C)} 30 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MLHP w=100u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 240 440 0 0 {name=l18 sig_type=std_logic lab=VGH}
C {lab_pin.sym} 280 410 0 0 {name=l19 sig_type=std_logic lab=FHP}
C {lab_pin.sym} 280 440 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {high-gain current limit, 125 ohm on.
Its gate sits 0.6 V under VG, so it
limits at about 2 mA at slow_cold, over
the 0.5 mA of a -10 dBm tone, and still
stops the fold-back at 0 dBm. A 400 um
device on VG limited at 0.4 mA at
slow_cold and put 0.78 pF on X} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=CDYP w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l21 sig_type=std_logic lab=YP}
C {lab_pin.sym} 520 470 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {1 pF from Y to VDD sets the Y pole
for a flat pair with the X pole: 500
MHz within -0.22 to +0.27 dB of 50 MHz
over the corners, 1.5 GHz 7.6 dB down
at typ. No capacitor across RF: its zero
cancelled the Y pole and left one pole} 550 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 440 0 0 {name=CYP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l23 sig_type=std_logic lab=YP}
C {lab_pin.sym} 780 470 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {estimated wire load} 810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MSWP w=150u l=0.4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l25 sig_type=std_logic lab=LOWP}
C {lab_pin.sym} -20 880 0 0 {name=l26 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 20 850 0 0 {name=l27 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 880 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {low-gain switch, 46 ohm, on the
X side: on the Y side it adds a pole} 30 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=MLLP w=600u l=0.4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 910 0 0 {name=l29 sig_type=std_logic lab=LOWP}
C {lab_pin.sym} 240 880 0 0 {name=l30 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 850 0 0 {name=l31 sig_type=std_logic lab=LIMP}
C {lab_pin.sym} 280 880 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {low-gain current limit, 0.9 mA
(23 x MREP), 100 ohm on} 290 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 880 0 0 {name=RFLP w=4u l=0.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l33 sig_type=std_logic lab=YP}
C {lab_pin.sym} 520 910 0 0 {name=l34 sig_type=std_logic lab=LIMP}
T {75 ohm: the 220 ohm branch
with RF gives 150 ohm, which
centres low gain} 550 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 880 0 0 {name=Q7A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 800 850 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 880 0 0 {name=l36 sig_type=std_logic lab=YP}
C {lab_pin.sym} 800 910 0 0 {name=l37 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 800 880 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Q7A to Q7C, three Nx=2 followers
in place of one Nx=6. The kit draws
each instance's area with 10% sigma
whatever its Nx, so three instances
cut the followers' share of the IF
offset from 4.0 to 2.0 mV sigma} 810 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MEFP w=120u l=1u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l39 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1020 880 0 0 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 910 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 880 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {1.2 mA sink} 1070 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RGP w=0.5u l=12.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l43 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1040 470 0 0 {name=l44 sig_type=std_logic lab=GATEP}
T {6.4 kohm slows the gate
edge to about 4.5 ns. A faster
edge kicks X and Y with
the channel charge} 1070 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RCXP w=0.5u l=195u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l45 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1040 30 0 0 {name=l46 sig_type=std_logic lab=XC}
T {100 kohm common-mode sense,
1% of D} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CCXP w=5.8u l=5.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l47 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1300 30 0 0 {name=l48 sig_type=std_logic lab=XC}
T {50 fF across RCX: without it the
pole of RCX and the MCX gate falls
near 10 MHz, and the mean of X
settles slower after a tone's onset} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1320 0 0 {name=RCYP w=0.5u l=195u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 0 {name=l49 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1040 1350 0 0 {name=l50 sig_type=std_logic lab=YC}
T {as RCX} 1070 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1320 0 0 {name=CCYP w=5.8u l=5.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 0 {name=l51 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1300 1350 0 0 {name=l52 sig_type=std_logic lab=YC}
T {as CCX} 1330 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MLN w=1000u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l53 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1980 0 0 0 {name=l54 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 -30 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/npn13G2.sym} 2260 0 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2280 -30 0 0 {name=l57 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2240 0 0 0 {name=l58 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2280 30 0 0 {name=l59 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 2280 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2520 0 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2540 -30 0 0 {name=l61 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2500 0 0 0 {name=l62 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2540 30 0 0 {name=l63 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 2540 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2780 0 0 0 {name=RL2N w=8u l=4.55u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 30 0 0 {name=l66 sig_type=std_logic lab=YN}
C {sg13g2_pr/rppd.sym} 2000 440 0 0 {name=RFHN w=1u l=1.71u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 410 0 0 {name=l67 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2000 470 0 0 {name=l68 sig_type=std_logic lab=FHN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 440 0 0 {name=MLHN w=100u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 470 0 0 {name=l69 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2240 440 0 0 {name=l70 sig_type=std_logic lab=VGH}
C {lab_pin.sym} 2280 410 0 0 {name=l71 sig_type=std_logic lab=FHN}
C {lab_pin.sym} 2280 440 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2520 440 0 0 {name=CDYN w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2520 410 0 0 {name=l73 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2520 470 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2780 440 0 0 {name=CYN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2780 410 0 0 {name=l75 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2780 470 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 880 0 0 {name=MSWN w=150u l=0.4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 910 0 0 {name=l77 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 1980 880 0 0 {name=l78 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 2020 850 0 0 {name=l79 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2020 880 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 880 0 0 {name=MLLN w=600u l=0.4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 910 0 0 {name=l81 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 2240 880 0 0 {name=l82 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2280 850 0 0 {name=l83 sig_type=std_logic lab=LIMN}
C {lab_pin.sym} 2280 880 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2520 880 0 0 {name=RFLN w=4u l=0.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 850 0 0 {name=l85 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2520 910 0 0 {name=l86 sig_type=std_logic lab=LIMN}
C {sg13g2_pr/npn13G2.sym} 2780 880 0 0 {name=Q8A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2800 850 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2760 880 0 0 {name=l88 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2800 910 0 0 {name=l89 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 2800 880 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 880 0 0 {name=MEFN w=120u l=1u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 850 0 0 {name=l91 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 3020 880 0 0 {name=l92 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3060 910 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 880 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3040 440 0 0 {name=RGN w=0.5u l=12.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 3040 410 0 0 {name=l95 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3040 470 0 0 {name=l96 sig_type=std_logic lab=GATEN}
C {sg13g2_pr/rppd.sym} 3040 0 0 0 {name=RCXN w=0.5u l=195u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 0 {name=l97 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3040 30 0 0 {name=l98 sig_type=std_logic lab=XC}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=CCXN w=5.8u l=5.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l99 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3300 30 0 0 {name=l100 sig_type=std_logic lab=XC}
C {sg13g2_pr/rppd.sym} 3040 1320 0 0 {name=RCYN w=0.5u l=195u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 3040 1290 0 0 {name=l101 sig_type=std_logic lab=YN}
C {lab_pin.sym} 3040 1350 0 0 {name=l102 sig_type=std_logic lab=YC}
C {sg13g2_pr/cap_cmim.sym} 3300 1320 0 0 {name=CCYN w=5.8u l=5.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3300 1290 0 0 {name=l103 sig_type=std_logic lab=YN}
C {lab_pin.sym} 3300 1350 0 0 {name=l104 sig_type=std_logic lab=YC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MCX w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l105 sig_type=std_logic lab=MA}
C {lab_pin.sym} -20 1800 0 0 {name=l106 sig_type=std_logic lab=XC}
C {lab_pin.sym} 20 1830 0 0 {name=l107 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 1800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {common-mode pair, X against Y at
40 uA each, weak inversion for gm.
With Y as the reference the limiters
carry no DC: a DC current gives
MLL a transconductance in low gain} 30 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1800 0 0 {name=MCY w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l109 sig_type=std_logic lab=PG}
C {lab_pin.sym} 240 1800 0 0 {name=l110 sig_type=std_logic lab=YC}
C {lab_pin.sym} 280 1830 0 0 {name=l111 sig_type=std_logic lab=CS}
C {lab_pin.sym} 280 1800 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MCT w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l113 sig_type=std_logic lab=CS}
C {lab_pin.sym} 500 1800 0 0 {name=l114 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 1830 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {80 uA tail} 550 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1800 0 0 {name=MMA w=80u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1830 0 0 {name=l117 sig_type=std_logic lab=MA}
C {lab_pin.sym} 760 1800 0 0 {name=l118 sig_type=std_logic lab=MA}
C {lab_pin.sym} 800 1770 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1800 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {mirror load, Vsg 0.8 V, so that
MCX keeps 0.4 V of Vds} 810 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1800 0 0 {name=MMB w=80u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l121 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 1800 0 0 {name=l122 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1060 1770 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1800 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {PG is the high-impedance output:
the MLP and MLN gates make the
dominant pole, and PG swings far
enough to hold X under the class-AB
rise of the quad current} 1070 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1800 0 0 {name=MTAIL w=320u l=1u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l125 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 1280 1800 0 0 {name=l126 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 1830 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1800 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {3.2 mA tail: the loop holds 0.66 mA
of IF current in high gain and 1.6 mA
in low gain. Take it from the budget,
not the followers: at 0.8 mA they
distort the sum products into the
IF load} 1330 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1800 0 0 {name=RSREP w=1u l=22.75u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 1830 0 0 {name=l130 sig_type=std_logic lab=SREP}
T {6.3 kohm at 40 uA puts SREP
at the X and Y level, the source
level of the limits} 1590 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1800 0 0 {name=MREP w=26.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1830 0 0 {name=l131 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1800 1800 0 0 {name=l132 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1840 1770 0 0 {name=l133 sig_type=std_logic lab=SREP}
C {lab_pin.sym} 1840 1800 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {limit replica: with its source at
SREP, MLL saturates at 23 times
its 40 uA} 1850 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1800 0 0 {name=MSINK w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l135 sig_type=std_logic lab=VGH}
C {lab_pin.sym} 2060 1800 0 0 {name=l136 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2100 1830 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1800 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {40 uA} 2110 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 1800 0 0 {name=CVG w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 1770 0 0 {name=l139 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2340 1830 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {0.6 pF holds VG to VDD} 2370 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2300 0 0 {name=MINV1P w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=l141 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} -20 2300 0 0 {name=l142 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 20 2270 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2300 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {GAIN buffer
switches on in low gain} 30 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MINV1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 0 {name=l145 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} -20 2520 0 0 {name=l146 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 20 2550 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2520 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2300 0 0 {name=MINV2P w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2330 0 0 {name=l149 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 2300 0 0 {name=l150 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} 280 2270 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2300 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2520 0 0 {name=MINV2N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2490 0 0 {name=l153 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 2520 0 0 {name=l154 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} 280 2550 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2520 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=XP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=XN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=GAIN}
C {ipin.sym} -300 200 0 0 {name=p6 lab=NB}
C {opin.sym} -300 240 0 0 {name=p7 lab=IFP}
C {opin.sym} -300 280 0 0 {name=p8 lab=IFN}
T {Loop gain of the differential half-circuit} 0 2800 0 0 0.25 0.25 {}
T {T(s) = T0 / ((1 + s/wX) (1 + s/wY)), with T0 = gm5 RY D and D = RX / (RY + RF + RX)} 0 2830 0 0 0.2 0.2 {}
T {gm5 = gm / (1 + gm re) of Q5A to Q5C together, re and rb included; gm5 RY is the RL2 drop over Vt, less re and rb} 0 2860 0 0 0.2 0.2 {}
T {RY = RL2 || r_in(Q7) || r_o(Q5A to Q5C)} 0 2890 0 0 0.2 0.2 {}
T {RX = r_o(MLP) || r_pi(Q5A to Q5C) || RCXP || r_o(quad), the differential impedance of X alone} 0 2920 0 0 0.2 0.2 {}
T {RF = RFH + r_on(MLH) in high gain, (RFH + r_on(MLH)) || (r_on(MSW) + r_on(MLL) + RFL) in low gain} 0 2950 0 0 0.2 0.2 {}
T {wX = 1 / ((RX || (RF + RY)) CX), CX being every capacitance from X to ground with the input of Q5A to Q5C (Cpi, and Cmu times 1 + gm5 RY)} 0 2980 0 0 0.2 0.2 {}
T {wY = 1 / (RY CY), CY being CDY, the collectors of Q5A to Q5C, the base of Q7 and what Q7 reflects of the IF load} 0 3010 0 0 0.2 0.2 {}
T {T0 wX = gm5 RY / ((RF + RY) CX): drop/Vt over (RF + RY) CX, so it falls as 1/T, and the flat pair with it} 0 3040 0 0 0.2 0.2 {}
T {The pair is maximally flat when (wX + wY)^2 = 2 (1 + T0) wX wY, which is wY = 14 wX at T0 = 7; then wn = sqrt((1 + T0) wX wY)} 0 3070 0 0 0.2 0.2 {}
T {A fit of the loop bench return ratio gives T0 = 7.6, fX = 94 MHz and fY = 1.40 GHz at typ (pm 72 deg), 82 MHz and 1.23 GHz at slow_cold, 114 MHz and 1.53 GHz at fast_hot} 0 3100 0 0 0.2 0.2 {}
T {A capacitor across RF puts a zero near wY that cancels it and leaves one pole, the overdamped response of a 96 deg margin} 0 3130 0 0 0.2 0.2 {}
T {The loop bench prints T at 1 MHz and D, which it takes from the z-parameters between Y and X with the pair current cancelled.} 0 3160 0 0 0.2 0.2 {}
T {Common-mode loop, half-circuit, broken at PG} 0 3220 0 0 0.25 0.25 {}
T {T_cm = gm(MCY) (r_o(MMB) || r_o(MCY)) gm(MLP) R_cm, with R_cm = r_o(MLP) RF / (r_o(MLP) + RF + RL2)} 0 3250 0 0 0.2 0.2 {}
T {R_cm is the X-to-Y difference per unit of common-mode current at X. PG (the gates of MLP and MLN) is the dominant pole.} 0 3280 0 0 0.2 0.2 {}
T {The second pole is X itself, (RF + RL2) against its 1.4 pF. CCM feeds the mean of X straight to PG, a zero that holds the margin at 70 deg or more.} 0 3310 0 0 0.2 0.2 {}
T {Transimpedance sizing} 0 3370 0 0 0.25 0.25 {}
T {Z_T = A (gm5 - 1/RF) / (1/(RX RY) + (1/RX + 1/RY + gm5) / RF) per side, and A = 0.95 the follower gain into 500 ohm.} 0 3400 0 0 0.2 0.2 {}
T {With RX much larger than RF, Z_T = A RF (gm5 RY - RY/RF) / (1 + gm5 RY). The -RY/RF term is the current fed forward through RF into RL2.} 0 3430 0 0 0.2 0.2 {}
T {IFP rises when more current is drawn from XP.} 0 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 440 0 0 {name=QCP1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1320 410 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 440 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 470 0 0 {name=l159 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1320 440 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {X clamp, two Nx=10 per side: off at
0.25 V of Vbe, it feeds X from VDD once a
large tone pulls X 0.6 V down, so the pair
keeps its tail and Q5 its Vce} 1330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 440 0 0 {name=QCP2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1580 410 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 440 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 470 0 0 {name=l163 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1580 440 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3300 440 0 0 {name=QCN1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3320 410 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 440 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 470 0 0 {name=l167 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3320 440 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3560 440 0 0 {name=QCN2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3580 410 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3540 440 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 470 0 0 {name=l171 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3580 440 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2600 1800 0 0 {name=RVG w=0.5u l=27.6u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2600 1770 0 0 {name=l173 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2600 1830 0 0 {name=l174 sig_type=std_logic lab=VGH}
T {15 kohm at the replica's 40 uA
puts VGH 0.6 V under VG for MLH
in high gain} 2630 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 1800 0 0 {name=CVGH w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2860 1770 0 0 {name=l175 sig_type=std_logic lab=VGH}
C {lab_pin.sym} 2860 1830 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {0.2 pF holds VGH to VDD and lets it
fall back within a few ns of GAIN
going high} 2890 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1320 0 0 {name=CCMP w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 1290 0 0 {name=l177 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1560 1350 0 0 {name=l178 sig_type=std_logic lab=PG}
T {0.4 pF from X to PG: a tone's onset
steps the class-AB current of the quad
within a nanosecond, long before the
common-mode loop answers. The pair of
capacitors moves PG with the mean of X
at once, so MLP and MLN take the step
and the mean of X dips 40 mV, not 160 mV.
The difference of X cancels at PG} 1590 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3560 1320 0 0 {name=CCMN w=16.3u l=16.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3560 1290 0 0 {name=l179 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3560 1350 0 0 {name=l180 sig_type=std_logic lab=PG}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q5C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1580 -30 0 0 {name=l181 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1540 0 0 0 {name=l182 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1580 30 0 0 {name=l183 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 1580 0 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3560 0 0 0 {name=Q6C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3580 -30 0 0 {name=l185 sig_type=std_logic lab=YN}
C {lab_pin.sym} 3540 0 0 0 {name=l186 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3580 30 0 0 {name=l187 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 3580 0 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 1320 0 0 {name=Q7B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 280 1290 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1320 0 0 {name=l190 sig_type=std_logic lab=YP}
C {lab_pin.sym} 280 1350 0 0 {name=l191 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 280 1320 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 1320 0 0 {name=Q7C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 540 1290 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1320 0 0 {name=l194 sig_type=std_logic lab=YP}
C {lab_pin.sym} 540 1350 0 0 {name=l195 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 540 1320 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2260 1320 0 0 {name=Q8B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2280 1290 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 1320 0 0 {name=l198 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2280 1350 0 0 {name=l199 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 2280 1320 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2520 1320 0 0 {name=Q8C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2540 1290 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 1320 0 0 {name=l202 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2540 1350 0 0 {name=l203 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 2540 1320 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1800 0 0 {name=MVS w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1770 0 0 {name=l213 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3100 1800 0 0 {name=l214 sig_type=std_logic lab=GAINB}
C {lab_pin.sym} 3140 1830 0 0 {name=l215 sig_type=std_logic lab=VGH}
C {lab_pin.sym} 3140 1800 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {shorts RVG in low gain, so MLH
limits near 0.15 mA there: with its
high-gain limit in parallel with MLL
the low-gain output folded back
1.02 dB from -4 to -2 dBm at slow_cold} 3150 1840 0 0 0.2 0.2 {}
