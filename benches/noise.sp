* High-gain noise figure estimate, quad held
.include ../design/mixer.spice

.param gain_level=1
.param hold=0.2
.param iq_p=0.4m
.param iq_n=0.4m
.param x_level=2.25
.param lo_emf=0

* Supply and two references
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
iref_if 0 iref_if 50u
rref_if iref_if 0 10meg

* Front end with the quad held through its bias ends
vrf rf_s 0 dc 0 ac 1
rrf rf_s rfin 50 noisy=0
cpad rfin 0 80f
.include lo_port.inc
xfront vdd 0 rfin lop lon iref bqp bqn vbq nb xqp xqn mixer_front
vhold_p bqp vbq {hold}
vhold_n bqn vbq {-hold}

* Sense the quad output current at a fixed collector level
vsense_p xqp x_fixed 0
vsense_n xqn x_fixed 0
vx x_fixed 0 {x_level}
bsense iout 0 v=1k*(i(vsense_p)-i(vsense_n))

* Replica of one quad unit a side, at the quad's own base levels and a quarter of its current
* The quad's parallel units merge in its extraction and lose their names, so the tail split is read
* on this pair. Keep its Nx equal to the quad's units.
erep_p rep_bp 0 xfront.qbp 0 1
erep_n rep_bn 0 xfront.qbn 0 1
xrep_p x_fixed rep_bp rep_tail 0 npn13G2 Nx=1
xrep_n x_fixed rep_bn rep_tail 0 npn13G2 Nx=1
brep rep_tail 0 i=-(i(vsense_p)+i(vsense_n))/4

* IF stage alone, drawing the quad's DC currents
xbias_if vdd 0 iref_if vb1_if vbq_if vlo_if nb_if bias
xif vdd 0 xp xn gain nb_if ifp ifn if_tia
vgain gain 0 {gain_level*vdd}
iq_p xp 0 dc {iq_p} ac 0.5
iq_n xn 0 dc {iq_n} ac 0.5 180
cwire_p xp 0 30f
cwire_n xn 0 30f
rload ifp ifn 1k noisy=0
cload ifp ifn 0.5p

.control
set worst_nf = -100
set worst_split = 1e12

* Hold the quad one way, then the other
foreach state 1 2
  if $state = 1
    alterparam hold = 0.2
  else
    alterparam hold = -0.2
  end
  alterparam iq_p = 0.4m
  alterparam iq_n = 0.4m
  reset
  op

  * Take the tail split from the operating point
  let on_p = @q.xrep_p.qnpn13g2[ic]
  let on_n = @q.xrep_n.qnpn13g2[ic]
  let split = on_p/on_n
  if $state = 2
    let split = on_n/on_p
  end
  echo "tail_split_state$state = $&split"
  if split < $worst_split
    set worst_split = "$&split"
  end

  * Feed the IF stage the quad's own DC currents at its own input level
  let quad_p = -i(vsense_p)
  let quad_n = -i(vsense_n)
  let level = v(xp)
  alterparam iq_p = $&quad_p
  alterparam iq_n = $&quad_n
  alterparam x_level = $&level
  reset

  * Front end at RF, as a differential output current
  ac lin 1 4g 4g
  let gm_front = abs(v(iout))/1k
  set gm_front = "$&gm_front"
  noise v(iout) vrf lin 1 4g 4g
  let front_density = (onoise_spectrum/1k)^2
  set front_density = "$&front_density"

  * IF stage at IF, referred to its input current
  ac lin 1 100meg 100meg
  let transimpedance = abs(v(ifp) - v(ifn))
  set transimpedance = "$&transimpedance"
  noise v(ifp,ifn) iq_p lin 1 100meg 100meg
  let tia_density = (onoise_spectrum/$transimpedance)^2

  * Static noise factor, then the commutation term of a square-wave LO
  let source_density = 4*boltz*290*50*$gm_front^2
  let factor = 1 + ($front_density + tia_density)/source_density
  let nf_state = 10*log10(factor*pi^2/8)
  echo "front_gm_state$state = $gm_front"
  echo "transimpedance_state$state = $transimpedance"
  echo "nf_dsb_state$state = $&nf_state"
  if nf_state > $worst_nf
    set worst_nf = "$&nf_state"
  end
end

echo "tail_split = $worst_split"
if $worst_split < 99
  echo "quad not held: tail split under 99:1, so no noise figure is given"
else
  echo "nf_dsb_hg_db is an estimate from .noise with the quad held in each switching state"
  echo "nf_dsb_hg_db = $worst_nf"
end
.endc
.end
