* tank coil pi model
.subckt coil p n ct

* split 1.2 nH around the centre tap, Q = 10 at 5.76 GHz
Lp p mp 0.6n
Rp mp ct 2.17
Ln n mn 0.6n
Rn mn ct 2.17

* add the pi capacitors of the drawn coil
Cp p 0 20f
Cn n 0 20f

.ends
