* Whole-mixer two-tone intermodulation
.include ../design/mixer.spice

.param gain_level=1
.param tone_emf=11.247m
.param lo_emf=0.8944

* Run at reltol 1e-5: at 1e-4 the IM3 products at -35 dBm move by 1 dB with the time step
.options method=gear reltol=1e-5 maxord=2

* Two RF tones 10 MHz apart
vrf1 rf1 0 dc 0 sin(0 {tone_emf} 4.0g)
vrf2 rf_s rf1 dc 0 sin(0 {tone_emf} 4.01g)

* Ports, LO at 0 dBm into 100 ohm differential
.include ports.inc

.control
save v(ifp) v(ifn)

* Run each mode at -35 and -30 dBm available per tone
foreach level 1 0
  if $level = 1
    set mode = hg
  else
    set mode = lg
  end
  foreach backoff 35 30
    let emf = 2*sqrt(2*50*10^((-30 - $backoff)/10))
    alterparam gain_level = $level
    alterparam tone_emf = $&emf
    reset

    * Settle for 30 ns, then keep 100 ns: 10 periods of 10 MHz and 390 of the LO
    tran 2p 130n 30n

    * Take the IF tones and third-order products by a DFT over the window
    linearize v(ifp) v(ifn)
    let last = length(time) - 2
    let vd = v(ifp)[0,$&last] - v(ifn)[0,$&last]
    let phase = 2*pi*time[0,$&last]
    let a100 = 2*sqrt(mean(vd*cos(100e6*phase))^2 + mean(vd*sin(100e6*phase))^2)
    let a110 = 2*sqrt(mean(vd*cos(110e6*phase))^2 + mean(vd*sin(110e6*phase))^2)
    let a90 = 2*sqrt(mean(vd*cos(90e6*phase))^2 + mean(vd*sin(90e6*phase))^2)
    let a120 = 2*sqrt(mean(vd*cos(120e6*phase))^2 + mean(vd*sin(120e6*phase))^2)
    let a3 = (a90 + a120 + abs(a90 - a120))/2
    let tone_dbv = 10*log10((a100^2 + a110^2)/2)
    let im3_dbv = db(a3)
    let iip3 = (tone_dbv - im3_dbv)/2 - $backoff
    echo "tone_{$mode}_m{$backoff}_dbv = $&tone_dbv"
    echo "im3_{$mode}_m{$backoff}_dbv = $&im3_dbv"
    echo "iip3_{$mode}_m{$backoff}_dbm = $&iip3"
    set im3_{$mode}_{$backoff} = "$&im3_dbv"
    set iip3_{$mode}_{$backoff} = "$&iip3"
  end
end

* Take the IM3 slope of each mode over the 5 dB step
let im3_slope_hg = (($im3_hg_30) - ($im3_hg_35))/5
let im3_slope_lg = (($im3_lg_30) - ($im3_lg_35))/5
echo "im3_slope_hg = $&im3_slope_hg"
echo "im3_slope_lg = $&im3_slope_lg"

* Report the worse low-gain level
let iip3_lg_dbm = $iip3_lg_35
if $iip3_lg_30 < $iip3_lg_35
  let iip3_lg_dbm = $iip3_lg_30
end
echo "iip3_lg_dbm = $&iip3_lg_dbm"
.endc
.end
