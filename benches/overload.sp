* Headroom under a 0 dBm tone and GAIN toggles
.include ../design/mixer.spice
.csparam absolute=1
.include headroom.inc
