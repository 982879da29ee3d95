* Mixer ports at rest: LO held, high gain unless the deck alters it

.param gain_level=1
.param lo_emf=0
.include ports.inc
