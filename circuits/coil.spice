* coil
* The kit has no inductor model, so this pi model of the spiral uses ideal L, R and C.

.subckt coil tank_p tank_n vss

* series branch, 4 nH with Q 10 at 2.44 GHz
L1 tank_p series_p 2n
R1 series_p center 3.066
R2 center series_n 3.066
L2 series_n tank_n 2n

* oxide and substrate, tank_p side
C1 tank_p substrate_p 60f
R3 substrate_p vss 600
C2 substrate_p vss 20f

* oxide and substrate, tank_n side
C3 tank_n substrate_n 60f
R4 substrate_n vss 600
C4 substrate_n vss 20f

.ends coil
