* Whole mixer, one tone at one level, as the compression benches run it
.include ../../design/mixer.spice

.param gain_level=1
.param rf_emf=20m
.param lo_emf=0.8944
.options method=gear reltol=1e-4 maxord=2

* RF source, one tone at 4.0 GHz
vrf rf_s 0 dc 0 sin(0 {rf_emf} 4.0g)

* Ports, LO at 0 dBm into 100 ohm differential
.include ../ports.inc

.control
save v(ifp) v(ifn)

* Settle for 20 ns, then write 10 ns: one IF period and 39 LO periods
tran 2p 30n 20n
linearize v(ifp) v(ifn)
let vd = v(ifp) - v(ifn)
wrdata mixer_tone.txt vd
.endc
.end
