* Reference current stepped after power-up
.include ../design/mixer.spice

.param gain_level=1
.param lo_emf=0
.options method=gear reltol=1e-4

* Supply ramped in 1 us, reference current stepped from 0 to 50 uA in 10 ns at 2 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 2u 0 2.01u 50u)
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

.control
* Run both modes, high gain first
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  alterparam gain_level = $level
  reset

  * Start from the all-zero state, as the powerup bench does, and keep 6 us after the step
  * The time step is held to 2 ns over the whole record, so that the settling time resolves to a
  * few ns wherever it falls.
  tran 1n 8u 0 2n uic

  * Write the supply current and the IF common mode for scripts/settle.tcl
  let supply = -i(vdd)
  let if_common = (v(ifp) + v(ifn))/2
  wrdata powerup_step_{$mode}.txt supply if_common
  echo "powerup_step: $mode run written"
end
.endc
.end
