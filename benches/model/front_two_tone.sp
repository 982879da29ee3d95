* Front end, two tones 10 MHz apart, quad outputs held
.include ../../design/mixer.spice

.param x_level=2.25
.param tone_emf=11.247m
.param lo_emf=0.8944

* Run at reltol 1e-5, as the whole mixer's two-tone bench does, to keep the IM3 products off the time step
.options method=gear reltol=1e-5 maxord=2

* Supply, reference and bias
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* Two RF tones at 4.0 and 4.01 GHz from 50 ohm through the pad
vrf1 rf1 0 dc 0 sin(0 {tone_emf} 4.0g)
vrf2 rf_s rf1 dc 0 sin(0 {tone_emf} 4.01g)
rrf rf_s rfin 50
cpad rfin 0 80f
xrf rfin vb1 tailp_rf tailn_rf 0 rf_stage

* LO buffer at 0 dBm and 3.9 GHz, quad bases on VBQ
.include ../lo_port.inc
xlo vdd 0 lop lon vlo vbq vbq nb qbp qbn lo_buffer

* Quad with its outputs held at the IF stage's input level through sensors
xquad qbp qbn tailp_rf tailn_rf xqp xqn 0 quad
vout_p xqp x_fixed 0
vout_n xqn x_fixed 0
vx x_fixed 0 {x_level}
xwires tailp_rf tailn_rf qbp qbn x_fixed x_fixed 0 mixer_wires

.control
save vout_p#branch vout_n#branch

* Run 130 ns from the start and keep all of it, so that the IF stage can be driven from t = 0
* The window of 30 to 130 ns holds 10 periods of 10 MHz and 390 of the LO.
tran 2p 130n

* Write the current that each side of the quad draws from X
linearize vout_p#branch vout_n#branch
let quad_p = -vout_p#branch
let quad_n = -vout_n#branch
wrdata front_two_tone.txt quad_p quad_n
.endc
.end
