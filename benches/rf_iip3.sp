* RF stage two-tone intermodulation into the held quad
.include ../design/mixer.spice

.param tone_emf=11.247m
.options method=gear reltol=1e-4 maxord=2

* Supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg

* Two tones 10 MHz apart at -35 dBm available each, through the pad
vrf1 rf1 0 dc 0 sin(0 {tone_emf} 4.0g)
vrf2 rf2 rf1 dc 0 sin(0 {tone_emf} 4.01g)
rrf rf2 rfin 50
cpad rfin 0 80f

* LO port at rest, quad held through its bias ends
.param lo_emf=0
.include lo_port.inc
xfront vdd 0 rfin lop lon iref bqp bqn vbq nb xqp xqn mixer_front
vhold_p bqp vbq 0.2
vhold_n bqn vbq -0.2

* Quad collectors sensed at the IF stage's input level
vsense_p xqp x_fixed 0
vsense_n xqn x_fixed 0
vx x_fixed 0 {vdd-0.25}

.control
tran 1p 105n 5n 2p

* Take the tones and third-order products over 100 ns
linearize i(vsense_p) i(vsense_n)
let last = length(time) - 2
let id = i(vsense_p)[0,$&last] - i(vsense_n)[0,$&last]
let phase = 2*pi*time[0,$&last]
let a1 = 2*sqrt(mean(id*cos(4.0e9*phase))^2 + mean(id*sin(4.0e9*phase))^2)
let a2 = 2*sqrt(mean(id*cos(4.01e9*phase))^2 + mean(id*sin(4.01e9*phase))^2)
let a3_low = 2*sqrt(mean(id*cos(3.99e9*phase))^2 + mean(id*sin(3.99e9*phase))^2)
let a3_high = 2*sqrt(mean(id*cos(4.02e9*phase))^2 + mean(id*sin(4.02e9*phase))^2)
let a3 = (a3_low + a3_high + abs(a3_low - a3_high))/2
let fundamental_db = 10*log10((a1^2 + a2^2)/2)
let im3_db = db(a3)
let rf_iip3_dbm = -35 + (fundamental_db - im3_db)/2
let tone_ua = a1*1e6
let im3_low_ua = a3_low*1e6
let im3_high_ua = a3_high*1e6
echo "tone_ua = $&tone_ua"
echo "im3_low_ua = $&im3_low_ua"
echo "im3_high_ua = $&im3_high_ua"
echo "rf_iip3_dbm = $&rf_iip3_dbm"
.endc
.end
