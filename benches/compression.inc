* Compression sweep of one mode, set by the deck

.param rf_emf=20m
.param lo_emf=0.8944
.options method=gear reltol=1e-4 maxord=2

* RF source, one tone at 4.0 GHz
vrf rf_s 0 dc 0 sin(0 {rf_emf} 4.0g)

* Ports, LO at 0 dBm into 100 ohm differential
.include ports.inc

.control
save v(ifp) v(ifn)

* Sweep the mode from -30 to 0 dBm available in 2 dB steps
set first = 1
set found = 0
set step_min = 1e9
foreach power -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let emf = 2*sqrt(2*50*10^(($power - 30)/10))
  set emf = "$&emf"
  alterparam rf_emf = $emf
  reset

  * Settle for 20 ns, then keep 10 ns: one IF period and 39 LO periods
  tran 2p 30n 20n

  * Take the IF tone by a DFT over the window
  linearize v(ifp) v(ifn)
  let last = length(time) - 2
  let vd = v(ifp)[0,$&last] - v(ifn)[0,$&last]
  let phase = 2*pi*time[0,$&last]
  let amplitude = 2*sqrt(mean(vd*cos(100e6*phase))^2 + mean(vd*sin(100e6*phase))^2)
  let gain = db(amplitude/(($emf)/2))
  let millivolts = amplitude*1000
  echo "$mode at $power dBm: IF $&millivolts mV, conversion gain $&gain dB"

  * Track the least step and the first point 1 dB under the -30 dBm gain
  if $first = 1
    set first = 0
    set gain_ref = "$&gain"
    set compression_prev = 0
  else
    let step = db(amplitude/($amplitude_prev))
    if step < ($step_min)
      set step_min = "$&step"
    end
    let compression = gain - ($gain_ref)
    if $found = 0
      if compression <= -1
        let p1db = ($power_prev) + 2*(-1 - ($compression_prev))/(compression - ($compression_prev))
        set p1db = "$&p1db"
        set found = 1
      end
    end
    set compression_prev = "$&compression"
  end
  set amplitude_prev = "$&amplitude"
  set power_prev = $power
end

* Report the mode
if $found = 1
  echo "p1db_{$mode}_dbm = $p1db"
else
  echo "The input P1dB of $mode is not reached by 0 dBm."
end
echo "step_min_{$mode}_db = $step_min"
.endc
