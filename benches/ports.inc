* Mixer ports: supply, reference, RF source impedance and pad, LO port, GAIN driver and IF load
* The deck sets gain_level and lo_emf and drives node rf_s.

* Supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg

* RF port behind its 50 ohm source and pad
rrf rf_s rfin 50
cpad rfin 0 80f

* LO port, 100 ohm differential through DC blocks
.include lo_port.inc

* Gain select from a CMOS driver, and the IF load of the next stage
vgain gain_s 0 {gain_level*vdd}
rgain gain_s gain 200
rload ifp ifn 1k
cload ifp ifn 0.5p

xdut vdd 0 rfin lop lon ifp ifn iref gain mixer
