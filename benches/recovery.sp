* Recovery of the conversion gain after a 0 dBm tone
.include ../design/mixer.spice

.param gain_level=1
.param lo_emf=0.8944
.param low_emf=6.3246m
.param high_emf=0.63246

* RF source at 4.0 GHz: 0 dBm available until 20 ns, then -40 dBm
* The envelope falls over 0.1 ns at 20 ns, where the carrier crosses zero.
venvelope envelope 0 pwl(0 {high_emf} 20n {high_emf} 20.1n {low_emf})
brf rf_s 0 v=v(envelope)*sin(2*pi*4.0e9*time)

* Ports, LO at 0 dBm into 100 ohm differential
.include ports.inc

* The post script takes the 100 MHz amplitude by a DFT over windows of exactly one IF period
* (10 ns, 1000 samples of 10 ps), one starting every 0.5 ns from the step, and compares each with
* the same DFT over the reference run's one period.
.control
save v(ifp) v(ifn)

* Run both modes, high gain first
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  alterparam gain_level = $level

  * Take the small-signal reference from a run held at -40 dBm, one IF period after 30 ns
  alterparam high_emf = 6.3246m
  reset
  tran 10p 40n 30n 2p
  linearize v(ifp) v(ifn)
  let vd = v(ifp) - v(ifn)
  wrdata recovery_{$mode}_reference.txt vd

  * Step from 0 dBm and keep 90 ns after the step
  alterparam high_emf = 0.63246
  reset
  tran 10p 110n 15n 2p
  linearize v(ifp) v(ifn)
  let vd = v(ifp) - v(ifn)
  wrdata recovery_{$mode}_step.txt vd
  echo "recovery: $mode runs written"
end
.endc
.end
