* Headroom under a -10 dBm tone and GAIN toggles
.include ../design/mixer.spice
.csparam absolute=0
.include headroom.inc
