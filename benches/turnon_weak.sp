OVERT clamp on a turn-on just strong enough to reach the set point

* Cases: the power at which the chain, with only the clamp's idle load, settles just above the
* set point, from 0 V and from 1.2 V; -14 dBm at tt and ff_hot, -13 dBm at ss_cold (--at weak_dbm=-13)
* VOUT crosses the set point only after microseconds, at under 0.1 V/us, so these runs are
* far too long for CI and are kept as a recorded make target.
.param weak_dbm=-14
.csparam weak_power={weak_dbm}
.control
setplot new
set keep = $curplot
set cases = ( weak_0 weak_1v2 )
let powers = vector(2) * 0 + weak_power
compose starts values 0 1.2
compose stops values 16u 10u
.endc

.include turnon.inc
.include cpu_time.inc
.end
