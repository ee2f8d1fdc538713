* Lumped centre-tapped coil

* Differential inductance ldiff from two coupled halves, with series loss for a Q of q at fq.
.subckt coil end_p end_n tap ldiff=5n k=0.5 q=8 fq=2.44e9
.param lhalf={ldiff/(2*(1+k))}
.param rhalf={3.14159265*fq*ldiff/q}

* centre-tap current sense, which carries the cross pair's whole DC current
vtap tap centre 0

* halves, dotted in the same sense so the mutual adds in the differential mode
l1 side_p centre {lhalf}
l2 centre side_n {lhalf}
k12 l1 l2 {k}

* winding loss
r1 end_p side_p {rhalf}
r2 side_n end_n {rhalf}
.ends coil
