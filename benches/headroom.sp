* Headroom under a large RF tone and GAIN toggles
.include ../design/mixer.spice

.param rf_emf=0.2
.param lo_emf=0.8944

* Supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg

* RF source, one tone at -10 dBm available
vrf rf_s 0 dc 0 sin(0 {rf_emf} 4.0g)
rrf rf_s rfin 50
cpad rfin 0 80f

* LO source, 0 dBm into 100 ohm differential, through DC blocks
.include lo_port.inc

* GAIN from a CMOS driver: high, low at 20 ns, high again at 45 ns
vgain gain_s 0 pwl(0 {vdd} 20n {vdd} 21n 0 45n 0 46n {vdd})
rgain gain_s gain 200

* IF load of the next stage
rload ifp ifn 1k
cload ifp ifn 0.5p

xdut vdd 0 rfin lop lon ifp ifn iref gain mixer

.control
* Print the RF stage's quiescent current
op
let i0_ua = @q.xdut.xcore.xfront.xrf.xq1.qnpn13g2[ic]*1e6
let i0_mirror_ua = @q.xdut.xcore.xfront.xrf.xq4.qnpn13g2[ic]*1e6
echo "i0_ua = $&i0_ua"
echo "i0_mirror_ua = $&i0_mirror_ua"

* Run the tone through both GAIN edges
tran 2p 70n 5n

* Collect each npn13G2's largest Vce
let core = 0
let vce_replica1 = vecmax(v(xdut.xcore.xfront.vb1) - v(xdut.xcore.xfront.xbias.r1))
let vce_replica2 = vecmax(v(xdut.xcore.xfront.xbias.mid) - v(xdut.xcore.xfront.xbias.r2))
let vce_q1 = vecmax(v(xdut.xcore.xfront.tailp) - v(xdut.xcore.xfront.xrf.e1))
let vce_q2 = vecmax(v(xdut.xcore.xfront.xrf.rf) - v(xdut.xcore.xfront.xrf.e2))
let vce_q3 = vecmax(v(xdut.xcore.xfront.xrf.cascode) - v(xdut.xcore.xfront.xrf.e3))
let vce_q4 = vecmax(v(xdut.xcore.xfront.tailn) - v(xdut.xcore.xfront.xrf.cascode))
let vce_qa = vecmax(v(xdut.xcore.xp) - v(xdut.xcore.xfront.tailp))
let vce_qb = vecmax(v(xdut.xcore.xn) - v(xdut.xcore.xfront.tailp))
let vce_qc = vecmax(v(xdut.xcore.xn) - v(xdut.xcore.xfront.tailn))
let vce_qd = vecmax(v(xdut.xcore.xp) - v(xdut.xcore.xfront.tailn))
let vce_follower_p = vecmax(v(vdd) - v(xdut.xcore.xfront.xlo.ep))
let vce_follower_n = vecmax(v(vdd) - v(xdut.xcore.xfront.xlo.en))
let vce_q5 = vecmax(v(xdut.xcore.xif.yp) - v(xdut.xcore.xif.emitter))
let vce_q6 = vecmax(v(xdut.xcore.xif.yn) - v(xdut.xcore.xif.emitter))
let vce_q7 = vecmax(v(vdd) - v(ifp))
let vce_q8 = vecmax(v(vdd) - v(ifn))
compose vce values $&vce_replica1 $&vce_replica2 $&vce_q1 $&vce_q2 $&vce_q3 $&vce_q4 $&vce_qa $&vce_qb $&vce_qc $&vce_qd $&vce_follower_p $&vce_follower_n $&vce_q5 $&vce_q6 $&vce_q7 $&vce_q8
let vce_max_v = vecmax(vce)
print vce_replica1 vce_replica2 vce_q1 vce_q2 vce_q3 vce_q4 vce_qa vce_qb vce_qc vce_qd
print vce_follower_p vce_follower_n vce_q5 vce_q6 vce_q7 vce_q8

* Log the quad's largest Vbc in each mode and the X and Y common mode
let vbc_a = v(xdut.xcore.xfront.qbp) - v(xdut.xcore.xp)
let vbc_b = v(xdut.xcore.xfront.qbn) - v(xdut.xcore.xn)
let vbc_c = v(xdut.xcore.xfront.qbp) - v(xdut.xcore.xn)
let vbc_d = v(xdut.xcore.xfront.qbn) - v(xdut.xcore.xp)
let vbc_ab = (vbc_a + vbc_b + abs(vbc_a - vbc_b))/2
let vbc_cd = (vbc_c + vbc_d + abs(vbc_c - vbc_d))/2
let vbc = (vbc_ab + vbc_cd + abs(vbc_ab - vbc_cd))/2
meas tran quad_vbc_hg_v max vbc from=10n to=20n
meas tran quad_vbc_lg_v max vbc from=30n to=45n
let x_common = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2
let y_common = (v(xdut.xcore.xif.yp) + v(xdut.xcore.xif.yn))/2
let if_common = (v(ifp) + v(ifn))/2
meas tran x_common_hg_v avg x_common from=10n to=20n
meas tran x_common_lg_v avg x_common from=35n to=45n
meas tran y_common_hg_v avg y_common from=10n to=20n
meas tran y_common_lg_v avg y_common from=35n to=45n
meas tran if_common_hg_v avg if_common from=10n to=20n
meas tran if_common_lg_v avg if_common from=35n to=45n
meas tran if_common_end_v avg if_common from=60n to=70n
let x_common_min_v = vecmin(x_common)
let y_common_min_v = vecmin(y_common)
echo "x_common_min_v = $&x_common_min_v"
echo "y_common_min_v = $&y_common_min_v"
echo "vce_max_v = $&vce_max_v"

* Report Q1's least Vce, which follows VDD one for one
let vce_q1_min_v = vecmin(v(xdut.xcore.xfront.tailp) - v(xdut.xcore.xfront.xrf.e1))
echo "vce_q1_min_v = $&vce_q1_min_v"
.endc
.end
