* IF stage driven by the quad current of the front end's two-tone run
.include ../../design/mixer.spice

.param gain_level=1

* Run at reltol 1e-5, as the two-tone benches do
.options method=gear reltol=1e-5 maxord=2

* Supply, reference and the IF stage's own bias
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
xbias vdd 0 iref vb1 vbq vlo nb bias

* IF stage and its load
xif vdd 0 xp xn gain nb ifp ifn if_tia
vgain gain 0 {gain_level*vdd}
cwire_p xp 0 30f
cwire_n xn 0 30f
rload ifp ifn 1k
cload ifp ifn 0.5p

* Quad current of each side, DC included, from the table that the model script writes into the run folder
* A PWL of 65000 points per side puts a breakpoint every 2 ps and took seven times as long.
aquad %i([xp xn]) quad_current
.model quad_current filesource (file="quad_current.txt" amploffset=[0 0] amplscale=[1 1])

.control
save v(ifp) v(ifn)

* Keep the window of 30 to 130 ns at the recording's own 2 ps
* The table sets no breakpoints, so the step is held to 0.5 ps: B3 read 2.8 dB high
* at 2 ps and 1.1 dB low at 1 ps against a run on the PWL's own breakpoints.
tran 2p 130n 30n 0.5p

* Write the differential output over the window
linearize v(ifp) v(ifn)
let vd = v(ifp) - v(ifn)
wrdata if_playback.txt vd
.endc
.end
