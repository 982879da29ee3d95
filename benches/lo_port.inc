* LO port: 100 ohm differential source at lo_freq through DC blocks, EMF lo_emf set by the deck
.param lo_freq=3.9g
vlop lop_s 0 dc 0 sin(0 {lo_emf/2} {lo_freq} 0 0 0)
vlon lon_s 0 dc 0 sin(0 {lo_emf/2} {lo_freq} 0 0 180)
rlop lop_s lop_r 50
rlon lon_s lon_r 50
clop lop_r lop 10p
clon lon_r lon 10p
