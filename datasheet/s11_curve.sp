* RF input match against frequency
.include ../design/mixer.spice

.include ../benches/at_rest.inc

* RF source with a 1 V EMF
vrf rf_s 0 dc 0 ac 1

.control
save v(rfin)
set wr_singlescale
set wr_vecnames

* Sweep the band in 10 MHz steps in both modes, high gain first
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  alterparam gain_level = $level
  reset
  echo "s11_curve: $mode mode"
  ac lin 171 3.1g 4.8g

  * Reflection at the pad against the 50 ohm source, with a 1 V EMF
  let s11_db = db(2*v(rfin) - 1)
  wrdata s11_{$mode}.txt s11_db
  destroy all
end
echo "s11_curve_runs = 2"
.endc
.end
