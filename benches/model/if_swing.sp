* IF stage under a large IF tone of class-AB current
.include ../../design/mixer.spice

.param gain_level=1
.param iq=0.6m
.param tone_amp=1m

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

* Quad current of each side: a 100 MHz tone of tone_amp differential, one volt of vtone for one ampere
* The two sides keep the product iq^2, as the RF stage's translinear loop does, so that their mean rises
* under a large tone and neither side reverses.
vtone tone 0 dc 0 sin(0 {tone_amp} 100meg)
bquad_p xp 0 i = {sqrt(v(tone)*v(tone)/4 + iq*iq) + v(tone)/2}
bquad_n xn 0 i = {sqrt(v(tone)*v(tone)/4 + iq*iq) - v(tone)/2}

.control
save v(ifp) v(ifn)

* Step the tone amplitude in amperes; the model script sets the list
foreach amplitude 0.5m 0.7m 1m 1.4m 2m 2.8m 4m 5.6m 8m
  alterparam tone_amp = $amplitude
  reset

  * Settle for 10 ns, then write 10 ns: one IF period
  tran 5p 20n 10n
  linearize v(ifp) v(ifn)
  let vd = v(ifp) - v(ifn)
  wrdata if_swing_{$amplitude}.txt vd
end
.endc
.end
