* IF stage, two tones of current at 100 and 110 MHz
.include ../../design/mixer.spice

.param gain_level=1
.param iq_p=0.6m
.param iq_n=0.6m
.param tone_amp=60u

* Run at reltol 1e-5, as the two-tone benches do
.options method=gear reltol=1e-5 maxord=2

* Supply, reference and the IF stage's own bias
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* IF stage drawing the quad's DC currents and both tones, tone_amp differential each
xif vdd 0 xp xn gain nb ifp ifn if_tia
vgain gain 0 {gain_level*vdd}
iq_p xp 0 dc {iq_p}
iq_n xn 0 dc {iq_n}
itone1_p xp 0 dc 0 sin(0 {tone_amp/2} 100meg 0 0 0)
itone1_n xn 0 dc 0 sin(0 {tone_amp/2} 100meg 0 0 180)
itone2_p xp 0 dc 0 sin(0 {tone_amp/2} 110meg 0 0 0)
itone2_n xn 0 dc 0 sin(0 {tone_amp/2} 110meg 0 0 180)
cwire_p xp 0 30f
cwire_n xn 0 30f
rload ifp ifn 1k
cload ifp ifn 0.5p

.control
save v(ifp) v(ifn)

* Settle for 30 ns, then keep 100 ns, 10 periods of 10 MHz
tran 5p 130n 30n

* Write the differential output over the window
linearize v(ifp) v(ifn)
let vd = v(ifp) - v(ifn)
wrdata if_two_tone.txt vd
.endc
.end
