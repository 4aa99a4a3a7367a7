OVERT clamp on an abrupt carrier turn-on

* Cases: carrier power, start and run length
* The -10 dBm run from 0 V is the longest, since the chain charges the clamp's coupling
* capacitors as well as its own.
.control
setplot new
set keep = $curplot
set cases = ( p5_0 p5_1v2 m10_0 m10_1v2 )
compose powers values 5 5 (-10) (-10)
compose starts values 0 1.2 0 1.2
compose stops values 1.2u 0.6u 2.6u 1.3u
.endc

.include turnon.inc
.include cpu_time.inc
.end
