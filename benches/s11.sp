* RF input match
.include ../design/mixer.spice

.include at_rest.inc

* RF source with a 1 V EMF
vrf rf_s 0 dc 0 ac 1

.control
save v(rfin)
ac lin 69 3.1g 4.8g

* Reflection at the pad against the 50 ohm source, with a 1 V EMF
let s11 = 2*v(rfin) - 1
let s11_db = db(s11)
let s11_max_db = vecmax(s11_db)
let s11_3100_db = s11_db[0]
let s11_4800_db = s11_db[68]
echo "s11_3100_db = $&s11_3100_db"
echo "s11_4800_db = $&s11_4800_db"
echo "s11_max_db = $&s11_max_db"
.endc
.end
