* IF stage driven by the quad current of the front end's two-tone run
.include ../../design/mixer.spice

.param gain_level=1
.param iq_p=0.6m
.param iq_n=0.6m

* Run at reltol 1e-5, as the two-tone benches do
.options method=gear reltol=1e-5 maxord=2

* Supply, reference and the IF stage's own bias
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* IF stage and its load
xif vdd 0 xp xn gain nb ifp ifn if_tia
vgain gain 0 {gain_level*vdd}
cwire_p xp 0 30f
cwire_n xn 0 30f
rload ifp ifn 1k
cload ifp ifn 0.5p

* Quad current of each side, DC included
* The model script replaces both lines with the recorded current as a PWL from t = 0.
iquad_p xp 0 pwl(0 {iq_p} 130n {iq_p})
iquad_n xn 0 pwl(0 {iq_n} 130n {iq_n})

.control
save v(ifp) v(ifn)

* Step at 2 ps, the recording's own, and keep the window of 30 to 130 ns
tran 2p 130n 30n

* Write the differential output over the window
linearize v(ifp) v(ifn)
let vd = v(ifp) - v(ifn)
wrdata if_playback.txt vd
.endc
.end
