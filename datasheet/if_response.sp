* Conversion gain against IF frequency with the LO at 3.9 GHz
.include ../design/mixer.spice

.param gain_level=1
.param rf_emf=6.3246m
.param lo_emf=0.8944

* RF source, nine tones above the LO at -40 dBm available each
vrf1 rf1 0 dc 0 sin(0 {rf_emf} 3.91g)
vrf2 rf2 rf1 dc 0 sin(0 {rf_emf} 3.92g)
vrf3 rf3 rf2 dc 0 sin(0 {rf_emf} 3.95g)
vrf4 rf4 rf3 dc 0 sin(0 {rf_emf} 4.0g)
vrf5 rf5 rf4 dc 0 sin(0 {rf_emf} 4.1g)
vrf6 rf6 rf5 dc 0 sin(0 {rf_emf} 4.4g)
vrf7 rf7 rf6 dc 0 sin(0 {rf_emf} 4.9g)
vrf8 rf8 rf7 dc 0 sin(0 {rf_emf} 5.4g)
vrf9 rf_s rf8 dc 0 sin(0 {rf_emf} 5.9g)

* Ports, LO at 0 dBm into 100 ohm differential
.include ../benches/ports.inc

.control
save v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames

* Run both modes, high gain first
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  alterparam gain_level = $level
  reset
  echo "if_response: $mode mode"

  * Settle for 30 ns, then keep 100 ns, one period of 10 MHz
  tran 2p 130n 30n
  linearize v(ifp) v(ifn)
  let vd = v(ifp) - v(ifn)
  wrdata if_{$mode}.txt vd
  destroy all
end
echo "if_response_runs = 2"
.endc
.end
