* Macro in its RF fixture
.param tester_v={vdd}
.param iref_a=1u

* Off-core series coil
xcoil rfin rfc coil

* Macro
xdut rfin rfc vout 0 vref iref vddt pg pgv code0 code1 code2 code3 overt_top

* Tester supply
vtester vddt_s 0 {tester_v}
rtester vddt_s vddt 1
ctester vddt 0 100p

* References through their source impedance
vreference vref_s 0 0.4
rreference vref_s vref 10k
ireference 0 iref {iref_a}
rireference iref 0 100meg
cireference iref 0 1p

* Code pins held at code 0
vcode code_s 0 0
rcode0 code_s code0 1k
rcode1 code_s code1 1k
rcode2 code_s code2 1k
rcode3 code_s code3 1k

* Tester and power-island inputs
cpg pg 0 10f
cpgv pgv 0 50f
.save v(vout) v(rfin) i(vsource) v(emf) v(pg) v(pgv) v(vddt)
