* Low-gain single-tone compression
.include ../design/mixer.spice

.param gain_level=0
.control
set mode = lg
.endc

.include compression.inc
.end
