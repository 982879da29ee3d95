v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Nx=4: common base, same density as the bias replica} 100 -12 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RE1 w=10u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 0 {name=l5 sig_type=std_logic lab=e1}
C {lab_pin.sym} 0 170 0 0 {name=l6 sig_type=std_logic lab=rf}
T {about 50 ohm, equal to RE2: symmetric halves cancel the even-order terms, and Rin stays near 50 ohm at I0 = 0.6 mA} 100 128 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -600 140 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -600 110 0 0 {name=l7 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -600 170 0 0 {name=l8 sig_type=std_logic lab=rf}
T {about 4 pF DC block, 13 ohm at 3.1 GHz} -500 128 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=rf}
C {lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=rf}
C {lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {Nx=4 diode, translinear with Q1: I1*I2 = I0^2} 100 288 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RE2 w=10u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l15 sig_type=std_logic lab=e2}
C {lab_pin.sym} 0 470 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {RE2 = RE3 = RE1} 100 428 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 720 270 0 1 {name=l17 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 680 300 0 0 {name=l18 sig_type=std_logic lab=rf}
C {lab_pin.sym} 720 330 0 1 {name=l19 sig_type=std_logic lab=e3}
C {lab_pin.sym} 720 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Nx=4 mirror of Q2} 800 288 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 440 0 0 {name=RE3 w=10u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 410 0 0 {name=l21 sig_type=std_logic lab=e3}
C {lab_pin.sym} 700 470 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 720 70 0 1 {name=l23 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 680 100 0 0 {name=l24 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 720 130 0 1 {name=l25 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 720 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {Nx=4 cascode, holds Q3 at the Vce of Q2} 800 88 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -600 -100 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -600 -130 0 0 {name=l27 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -600 -70 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {about 2 pF, Q1 and Q4 bases at RF ground} -500 -112 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=RFIN}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=VB1}
C {opin.sym} -200 -320 0 0 {name=p3 lab=TAILP}
C {opin.sym} -200 -280 0 0 {name=p4 lab=TAILN}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=VSS}
T {Class-AB micromixer input stage} -600 -600 0 0 0.6 0.6 {}
