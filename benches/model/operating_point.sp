* Front end and IF stage operating points, each mode
.include ../../design/mixer.spice

.param gain_level=1
.param x_level=2.25
.param iq_p=0.4m
.param iq_n=0.4m
.param lo_emf=0

* Supply and two references
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
iref_if 0 iref_if 50u
rref_if iref_if 0 10meg

* Front end at rest, quad bases on VBQ
vrf rf_s 0 dc 0
rrf rf_s rfin 50
cpad rfin 0 80f
.include ../lo_port.inc
xfront vdd 0 rfin lop lon iref vbq vbq vbq nb xqp xqn mixer_front

* Hold the quad outputs at the IF stage's input level
vsense_p xqp x_fixed 0
vsense_n xqn x_fixed 0
vx x_fixed 0 {x_level}

* IF stage with its own bias, drawing the quad's DC currents
xbias_if vdd 0 iref_if vb1_if vbq_if vlo_if nb_if bias
xif vdd 0 xp xn gain nb_if ifp ifn if_tia
vgain gain 0 {gain_level*vdd}
iq_p xp 0 {iq_p}
iq_n xn 0 {iq_n}
cwire_p xp 0 30f
cwire_n xn 0 30f
rload ifp ifn 1k
cload ifp ifn 0.5p

.control
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  alterparam gain_level = $level
  alterparam x_level = 2.25
  alterparam iq_p = 0.4m
  alterparam iq_n = 0.4m
  reset
  op

  * Pass the quad currents and the X level back and forth until they agree
  repeat 3
    let quad_p = -i(vsense_p)
    let quad_n = -i(vsense_n)
    let held = (v(xp) + v(xn))/2
    alterparam iq_p = $&quad_p
    alterparam iq_n = $&quad_n
    alterparam x_level = $&held
    reset
    op
  end

  * Report the mode
  let quad_p = -i(vsense_p)
  let quad_n = -i(vsense_n)
  let held = v(x_fixed)
  let x_error_mv = ((v(xp) + v(xn))/2 - held)*1000
  let vcm_if = (v(ifp) + v(ifn))/2
  echo "x_level_{$mode}_v = $&held"
  echo "x_error_{$mode}_mv = $&x_error_mv"
  echo "iq_p_{$mode}_a = $&quad_p"
  echo "iq_n_{$mode}_a = $&quad_n"
  echo "vcm_if_{$mode}_v = $&vcm_if"
end
.endc
.end
