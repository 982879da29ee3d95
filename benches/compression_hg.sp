* High-gain single-tone compression
.include ../design/mixer.spice

.param gain_level=1
.control
set mode = hg
.endc

.include compression.inc
.end
