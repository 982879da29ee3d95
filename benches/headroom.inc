.param rf_emf=0.2
.param lo_emf=0.8944

* Supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg

* RF source, one tone at -10 dBm available unless the run alters it
* The tone starts at 10 ns, once the LO has settled alone, so that its onset is part of the record.
vrf rf_s 0 dc 0 sin(0 {rf_emf} 4.0g 10n)
rrf rf_s rfin 50
cpad rfin 0 80f

* LO source, 0 dBm into 100 ohm differential, through DC blocks
.include lo_port.inc

* GAIN from a CMOS driver: high, low at 30 ns, high again at 55 ns
vgain gain_s 0 pwl(0 {vdd} 30n {vdd} 31n 0 55n 0 56n {vdd})
rgain gain_s gain 200

* IF load of the next stage
rload ifp ifn 1k
cload ifp ifn 0.5p

xdut vdd 0 rfin lop lon ifp ifn iref gain mixer
.include vce.inc

.control
* Print the RF stage's quiescent current
op
let i0_ua = @q.xdut.xcore.xfront.xrf.xq1.qnpn13g2[ic]*1e6
let i0_mirror_ua = @q.xdut.xcore.xfront.xrf.xq4.qnpn13g2[ic]*1e6
echo "i0_ua = $&i0_ua"
echo "i0_mirror_ua = $&i0_mirror_ua"

set devices = ( replica1 replica2 q1 q2 q3 q4 qa qb qc qd follower_p follower_n q5 q6 q7 q8 clamp_p1 clamp_p2 clamp_n1 clamp_n2 )

* Run the rated input, -10 dBm, or the absolute maximum, 0 dBm, as the deck sets
if absolute = 1
  set levels = ( 0 )
else
  set levels = ( -10 )
end
foreach level $levels
  if $level = -10
    set tag = ""
    alterparam rf_emf = 0.2
  else
    set tag = "_0dbm"
    alterparam rf_emf = 0.63246
  end
  reset

  * Record from the tone's onset through both GAIN edges, and take every figure over all of it
  tran 2p 80n 10n

  * Collect each npn13G2's largest Vce
  let vce_most = 0
  foreach device $devices
    let most = vecmax(v(vce_$device))
    echo "vce_{$device}{$tag} = $&most"
    if most > vce_most
      let vce_most = most
      set vce_device = $device
    end
  end
  echo "largest Vce at $level dBm in $vce_device"
  echo "vce_max{$tag}_v = $&vce_most"

  * Take the quad's largest Vbc over the whole record, and log it in each mode
  let vbc_a = v(xdut.xcore.xfront.qbp) - v(xdut.xcore.xp)
  let vbc_b = v(xdut.xcore.xfront.qbn) - v(xdut.xcore.xn)
  let vbc_c = v(xdut.xcore.xfront.qbp) - v(xdut.xcore.xn)
  let vbc_d = v(xdut.xcore.xfront.qbn) - v(xdut.xcore.xp)
  let vbc_ab = (vbc_a + vbc_b + abs(vbc_a - vbc_b))/2
  let vbc_cd = (vbc_c + vbc_d + abs(vbc_c - vbc_d))/2
  let vbc = (vbc_ab + vbc_cd + abs(vbc_ab - vbc_cd))/2
  let vbc_worst = vecmax(vbc)
  meas tran quad_vbc_onset{$tag}_v max vbc from=10n to=30n
  meas tran quad_vbc_lg{$tag}_v max vbc from=30n to=55n
  meas tran quad_vbc_back{$tag}_v max vbc from=55n to=80n
  echo "quad_vbc{$tag}_v = $&vbc_worst"

  * Log the X, Y and IF common mode in each mode
  let x_common = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2
  let y_common = (v(xdut.xcore.xif.yp) + v(xdut.xcore.xif.yn))/2
  let if_common = (v(ifp) + v(ifn))/2
  meas tran x_common_hg{$tag}_v avg x_common from=20n to=30n
  meas tran x_common_lg{$tag}_v avg x_common from=45n to=55n
  meas tran y_common_hg{$tag}_v avg y_common from=20n to=30n
  meas tran y_common_lg{$tag}_v avg y_common from=45n to=55n
  meas tran if_common_hg{$tag}_v avg if_common from=20n to=30n
  meas tran if_common_lg{$tag}_v avg if_common from=45n to=55n
  meas tran if_common_end{$tag}_v avg if_common from=70n to=80n
  let x_least = vecmin(x_common)
  let y_least = vecmin(y_common)
  let x_drop = v(vdd)[0] - x_least
  echo "x_common_min{$tag}_v = $&x_least"
  echo "y_common_min{$tag}_v = $&y_least"
  echo "x_below_vdd_max{$tag}_v = $&x_drop"

  * Report Q1's least Vce, which follows VDD one for one
  let q1_least = vecmin(v(vce_q1))
  echo "vce_q1_min{$tag}_v = $&q1_least"
end
.endc
.end
