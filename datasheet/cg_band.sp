* Conversion gain across the RF band at a fixed IF of 100 MHz
.include ../design/mixer.spice

.param gain_level=1
.param rf_emf=6.3246m
.param rf_freq=4.0g
.param lo_emf=0.8944

* RF source, one tone at -40 dBm available
vrf rf_s 0 dc 0 sin(0 {rf_emf} {rf_freq})

* Ports, LO at 0 dBm into 100 ohm differential
.include ../benches/ports.inc

.control
save v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames

* Step the RF tone with the LO 100 MHz below it, in both modes
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  foreach rf_mhz 3100 3400 3700 4000 4300 4600 4800
    let rf_hz = $rf_mhz*1e6
    let lo_hz = ($rf_mhz - 100)*1e6
    alterparam gain_level = $level
    alterparam rf_freq = $&rf_hz
    alterparam lo_freq = $&lo_hz
    reset
    echo "cg_band: $mode mode, RF $rf_mhz MHz"
    tran 2p 50n 30n

    * Keep 20 ns of the differential IF, two periods of 100 MHz
    linearize v(ifp) v(ifn)
    let vd = v(ifp) - v(ifn)
    wrdata cg_{$mode}_{$rf_mhz}.txt vd
    destroy all
  end
end
echo "cg_band_runs = 14"
.endc
.end
