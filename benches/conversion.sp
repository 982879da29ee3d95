* Conversion gain, IF flatness and power
.include ../design/mixer.spice

.param gain_level=1
.param rf_emf=6.3246m
.param lo_emf=0.8944

* RF source, five tones at -40 dBm available
* The tones at 4.9 and 5.4 GHz land at IF 1.0 and 1.5 GHz, where the products of 2.4 and 5.5 GHz
* blockers fall, so the IF stage's rejection there includes the front end as a blocker sees it.
vrf1 rf1 0 dc 0 sin(0 {rf_emf} 3.95g)
vrf2 rf2 rf1 dc 0 sin(0 {rf_emf} 4.0g)
vrf3 rf3 rf2 dc 0 sin(0 {rf_emf} 4.4g)
vrf4 rf4 rf3 dc 0 sin(0 {rf_emf} 4.9g)
vrf5 rf_s rf4 dc 0 sin(0 {rf_emf} 5.4g)

* Ports, LO at 0 dBm into 100 ohm differential
.include ports.inc

.control
save v(ifp) v(ifn) i(vdd) v(vdd)
let vavail = 3.1623m

* Run both modes, high gain first
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  alterparam gain_level = $level
  reset
  tran 2p 50n 30n

  * Average the supply power over the window
  let supply = -i(vdd)*v(vdd)*1000
  meas tran supply_mw avg supply from=30n to=50n
  set power_{$mode} = "$&supply_mw"

  * Take the IF tones by a DFT over whole periods
  linearize v(ifp) v(ifn)
  let vd = v(ifp) - v(ifn)
  let phase = 2*pi*time
  let a50 = 2*sqrt(mean(vd*cos(50e6*phase))^2 + mean(vd*sin(50e6*phase))^2)
  let a100 = 2*sqrt(mean(vd*cos(100e6*phase))^2 + mean(vd*sin(100e6*phase))^2)
  let a500 = 2*sqrt(mean(vd*cos(500e6*phase))^2 + mean(vd*sin(500e6*phase))^2)
  let a1000 = 2*sqrt(mean(vd*cos(1000e6*phase))^2 + mean(vd*sin(1000e6*phase))^2)
  let a1500 = 2*sqrt(mean(vd*cos(1500e6*phase))^2 + mean(vd*sin(1500e6*phase))^2)
  let gain = db(a100/vavail)
  let flatness = db(a500/a50)
  let gain_1g0 = db(a1000/a50)
  let gain_1g5 = db(a1500/a50)
  echo "cg_{$mode}_db = $&gain"
  echo "if_flat_{$mode}_db = $&flatness"
  echo "if_1g0_{$mode}_db = $&gain_1g0"
  echo "if_1g5_{$mode}_db = $&gain_1g5"

  * Take the DC offset and the LO leakage at IF from the same window
  let offset = mean(vd)*1000
  let leakage = 2*sqrt(mean(vd*cos(3.9e9*phase))^2 + mean(vd*sin(3.9e9*phase))^2)*1000
  set offset_{$mode} = "$&offset"
  set leakage_{$mode} = "$&leakage"
  echo "if_offset_{$mode}_mv = $&offset"
  echo "lo_leak_{$mode}_mv = $&leakage"
end

let power_mw = $power_hg
if $power_lg > $power_hg
  let power_mw = $power_lg
end
echo "power_hg_mw = $power_hg"
echo "power_lg_mw = $power_lg"
echo "power_mw = $&power_mw"

* Keep the larger offset and leakage of the two modes
let if_offset_mv = $offset_hg
if abs($offset_lg) > abs($offset_hg)
  let if_offset_mv = $offset_lg
end
let lo_leak_mv = $leakage_hg
if $leakage_lg > $leakage_hg
  let lo_leak_mv = $leakage_lg
end
echo "if_offset_mv = $&if_offset_mv"
echo "lo_leak_mv = $&lo_leak_mv"
.endc
.end
