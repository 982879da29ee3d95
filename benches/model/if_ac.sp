* IF stage transimpedance and bandwidth
.include ../../design/mixer.spice

.param gain_level=1
.param iq_p=0.6m
.param iq_n=0.6m

* Supply, reference and the IF stage's own bias
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* IF stage drawing the quad's DC currents, with a unit differential current into X
xif vdd 0 xp xn gain nb ifp ifn if_tia
vgain gain 0 {gain_level*vdd}
iq_p xp 0 dc {iq_p} ac 0.5
iq_n xn 0 dc {iq_n} ac 0.5 180
cwire_p xp 0 30f
cwire_n xn 0 30f
rload ifp ifn 1k
cload ifp ifn 0.5p

.control
* Write the transimpedance at 10 MHz, then its sweep
ac lin 1 10meg 10meg
let vd = v(ifp) - v(ifn)
wrdata if_low.txt vd
ac dec 40 1meg 200g
let vd = v(ifp) - v(ifn)
wrdata if_sweep.txt vd
.endc
.end
