* Off-core matching coil
.subckt coil A B l=29.7n q=15 f=2.45g

* Series loss gives Q at the carrier only
lcoil A mid {l}
rloss mid B {2*3.141592654*f*l/q}
.ends
