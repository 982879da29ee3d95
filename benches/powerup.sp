* Power-up with the reference current late
.include ../design/mixer.spice

.param gain_level=1
.param lo_emf=0
.options method=gear reltol=1e-4

* Supply ramped in 1 us, reference current from 2 to 3 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 2u 0 3u 50u)
rref iref 0 10meg

* RF source at rest behind its 50 ohm and pad
vrf rf_s 0 0
rrf rf_s rfin 50
cpad rfin 0 80f

* LO sources at 0, port terminated as in use
.include lo_port.inc

* GAIN driver on the same supply, and the IF load
vgain gain_s 0 pwl(0 0 1u {gain_level*vdd})
rgain gain_s gain 200
rload ifp ifn 1k
cload ifp ifn 0.5p

xdut vdd 0 rfin lop lon ifp ifn iref gain mixer
.include vce.inc

.control
set devices = ( replica1 replica2 q1 q2 q3 q4 qa qb qc qd follower_p follower_n q5 q6 q7 q8 clamp_p1 clamp_p2 clamp_n1 clamp_n2 )
set vce_all = 0

* Run both modes, high gain first
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  alterparam gain_level = $level
  reset

  * Start from the all-zero state, which is the true state before the ramp. An operating point at
  * t = 0 sent the npn13G2 self-heating limiter a NaN at fast_hot and needed gmin stepping.
  * End the record 2 us after IREF reaches 50 uA, the settling time that the power-up rows allow.
  tran 2n 5u uic

  * Find each device's largest Vce before, during and after the reference ramp
  set worst_before = 0
  set worst_after = 0
  let before = time lt 2e-6
  let after = time ge 3e-6
  foreach device $devices
    let vce = v(vce_$device)
    let most = vecmax(vce)
    let most_before = vecmax(vce*before)
    let most_after = vecmax(vce*after)
    echo "vce_{$device}_{$mode}_v = $&most"
    if most > $vce_all
      set vce_all = "$&most"
      set vce_device = "$device $mode"
    end
    if most_before > $worst_before
      set worst_before = "$&most_before"
    end
    if most_after > $worst_after
      set worst_after = "$&most_after"
    end
  end
  echo "vce_before_iref_{$mode}_v = $worst_before"
  echo "vce_after_iref_{$mode}_v = $worst_after"
end

echo "largest Vce in $vce_device"
echo "vce_max_v = $vce_all"
.endc
.end
