* Front end, one tone at rising levels, quad outputs held
.include ../../design/mixer.spice

.param x_level=2.25
.param rf_emf=20m
.param lo_emf=0.8944

* Supply, reference and bias
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* RF stage driven at 4.0 GHz from 50 ohm through the pad
vrf rf_s 0 dc 0 sin(0 {rf_emf} 4.0g)
rrf rf_s rfin 50
cpad rfin 0 80f
xrf rfin vb1 tailp tailn 0 rf_stage

* LO buffer at 0 dBm and 3.9 GHz, quad bases on VBQ
.include ../lo_port.inc
xlo vdd 0 lop lon vlo vbq vbq nb qbp qbn lo_buffer

* Quad with its outputs held at the IF stage's input level through sensors
xquad qbp qbn tailp tailn xqp xqn 0 quad
vout_p xqp x_fixed 0
vout_n xqn x_fixed 0
vx x_fixed 0 {x_level}
xwires tailp tailn qbp qbn x_fixed x_fixed 0 mixer_wires

.control
save vout_p#branch vout_n#branch

* Step the tone in dBm available; the model script sets the list
foreach power -22 -19 -16 -13 -10 -7 -4 -1 2 5
  let emf = 2*sqrt(2*50*10^(($power - 30)/10))
  set emf = "$&emf"
  alterparam rf_emf = $emf
  reset

  * Settle for 20 ns, then write 10 ns: one IF period, 39 LO and 40 RF periods
  tran 2p 30n 20n
  linearize vout_p#branch vout_n#branch
  let i_out = vout_p#branch - vout_n#branch
  wrdata front_sweep_{$power}.txt i_out
end
.endc
.end
