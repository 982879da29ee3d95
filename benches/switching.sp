* Quad switching factor between its real neighbours
.include ../design/mixer.spice

.param rf_emf=6.3246m
.param lo_emf=0.8944

* Feed the supply and the reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* Drive the RF stage with -40 dBm at 4.0 GHz from 50 ohm through the pad
vrf rf_s 0 dc 0 sin(0 {rf_emf} 4.0g)
rrf rf_s rfin 50
cpad rfin 0 80f
xrf rfin vb1 tailp_rf tailn_rf 0 rf_stage

* Drive the LO buffer at 0 dBm and 3.9 GHz, quad base ends on VBQ
.include lo_port.inc
xlo vdd 0 lop lon vlo vbq vbq nb qbp qbn lo_buffer

* Sense the tail and collector currents at the quad's pins
xquad qbp qbn tailp tailn xqp xqn 0 quad
vtail_p tailp tailp_rf 0
vtail_n tailn tailn_rf 0
vout_p xp xqp 0
vout_n xn xqn 0

* Keep the wire loads between the cells on the neighbours' side of the sensors, so that the
* sensors read only what enters and leaves the quad
xwires tailp_rf tailn_rf qbp qbn xp xn 0 mixer_wires

* Load the quad with the IF stage in high gain and the next stage's input
vgain gain_s 0 {vdd}
rgain gain_s gain 200
xif vdd 0 xp xn gain nb ifp ifn if_tia
rload ifp ifn 1k
cload ifp ifn 0.5p

.control
save i(vtail_p) i(vtail_n) i(vout_p) i(vout_n)
tran 2p 50n 30n

* Take both tones by a DFT over the last 20 ns, whole periods of 100 MHz, 3.9 and 4.0 GHz
linearize vtail_p#branch vtail_n#branch vout_p#branch vout_n#branch
let i_tail = vtail_p#branch - vtail_n#branch
let i_out = vout_p#branch - vout_n#branch
let phase = 2*pi*(time - time[0])
let i_rf = 2*sqrt(mean(i_tail*cos(4.0e9*phase))^2 + mean(i_tail*sin(4.0e9*phase))^2)
let i_if = 2*sqrt(mean(i_out*cos(100e6*phase))^2 + mean(i_out*sin(100e6*phase))^2)

* Normalise so that an ideal square-wave commutation gives 1
let k_lo = pi/2*i_if/i_rf
let i_rf_ua = i_rf*1e6
let i_if_ua = i_if*1e6
echo "i_rf_ua = $&i_rf_ua"
echo "i_if_ua = $&i_if_ua"
echo "k_lo = $&k_lo"
.endc
.end
