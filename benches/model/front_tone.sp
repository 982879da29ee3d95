* Front end, one tone, quad outputs held
.include ../../design/mixer.spice

.param x_level=2.25
.param rf_emf=6.3246m
.param lo_emf=0.8944

* Supply, reference and bias
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* RF stage driven with -40 dBm at 4.0 GHz from 50 ohm through the pad
vrf rf_s 0 dc 0 sin(0 {rf_emf} 4.0g)
rrf rf_s rfin 50
cpad rfin 0 80f
xrf rfin vb1 tailp_rf tailn_rf 0 rf_stage

* LO buffer at 0 dBm and 3.9 GHz, quad bases on VBQ
.include ../lo_port.inc
xlo vdd 0 lop lon vlo vbq vbq nb qbp qbn lo_buffer

* Quad with sensors on its tails and on its outputs, which are held at the IF stage's input level
xquad qbp qbn tailp tailn xqp xqn 0 quad
vtail_p tailp tailp_rf 0
vtail_n tailn tailn_rf 0
vout_p xqp x_fixed 0
vout_n xqn x_fixed 0
vx x_fixed 0 {x_level}
xwires tailp_rf tailn_rf qbp qbn x_fixed x_fixed 0 mixer_wires

.control
save vtail_p#branch vtail_n#branch vout_p#branch vout_n#branch
tran 2p 50n 30n

* Write the differential tail and output currents over 20 ns, whole periods of 100 MHz, 3.9 and 4.0 GHz
linearize vtail_p#branch vtail_n#branch vout_p#branch vout_n#branch
let i_tail = vtail_p#branch - vtail_n#branch
let i_out = vout_p#branch - vout_n#branch
wrdata front_tone.txt i_tail i_out
.endc
.end
