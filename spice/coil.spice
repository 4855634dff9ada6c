* Centre-tapped tank coil

* Pi model of the 2 nH differential coil. Series R is set from q at
* 3.2 GHz, so the tank's parallel loss is about 400 Ohm at q = 10. The
* mutual coupling of the two halves is folded into each half's L, so the
* model is valid for the differential mode only.
.subckt coil a b ct sub q={coil_q} ltot=2n
.param fq=3.2e9
.param rs={6.283185307*fq*ltot/q}

* Series halves
l1 a ha {ltot/2}
r1 ha ct {rs/2}
l2 ct hb {ltot/2}
r2 hb b {rs/2}

* Oxide and substrate branches
cox1 a sa 50f
rsub1 sa sub 500
csub1 sa sub 20f
cox2 b sb 50f
rsub2 sb sub 500
csub2 sb sub 20f
.ends coil
