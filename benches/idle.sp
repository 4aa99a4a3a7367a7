OVERT idle current at VOUT of 1.2 V
.include ../cells/overt_top.spice
.include ../models/coil.spice

* RF input terminated, no carrier
rsource rfin 0 50
xcoil rfin rfc coil

* Macro
xdut rfin rfc vout 0 vref iref vddt pg pgv code0 code1 code2 code3 overt_top

* Bring VOUT down from above the clamp's set point, through a small source resistance
* The clamp conducts fully at 1.85 V, so a path that stayed on after the ramp would show at 1.2 V.
vhold vout_s 0 pwl(0 1.85 20u 1.85 30u 1.2)
rhold vout_s vout 10

* Tester supply and references
vtester vddt_s 0 {vdd}
rtester vddt_s vddt 1
ctester vddt 0 100p
vreference vref_s 0 0.4
rreference vref_s vref 10k
ireference 0 iref 1u
rireference iref 0 100meg
cireference iref 0 1p

* Sink idle at code 0
vcode code_s 0 0
rcode0 code_s code0 1k
rcode1 code_s code1 1k
rcode2 code_s code2 1k
rcode3 code_s code3 1k
cpg pg 0 10f
cpgv pgv 0 50f

.ic v(vout)=1.85 v(xdut.pg_v)=1.85 v(xdut.pgb_v)=0 v(pg)={vdd} v(pgv)=1.85
.save i(vhold) v(vout) v(pg) v(pgv)
.tran 100n 400u 0 1u
.control
set num_threads=1
run

* Mean current over the last 100 us, after the detector has settled
let drawn = -i(vhold)
meas tran idle_a avg drawn from=300u to=400u
meas tran idle_early_a avg drawn from=200u to=300u
let current_na = idle_a*1e9
let settle_na = (idle_a-idle_early_a)*1e9
print current_na settle_na
.endc
.include cpu_time.inc
.end
