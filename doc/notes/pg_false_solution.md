# Tap at hundreds of volts during the falling threshold

## What was seen
At tt and 0 C, as the comparator flipped on the falling ramp, a single 1 us time step put the tap at 341 V and then 762 V, VOUT at 1.63 V and the source current at 0.7 mA. The run carried on and reported a falling threshold of 1.28 V. The bench's node range check set the figures to fail.

## Cause
This is a false transient solution. The trapezoidal rule accepted a Newton result far from the physical one at the fast comparator edge, and the high-impedance tap (9.6 Mohm against about 0.5 pF) then took microseconds to come back. The res_xhigh_po model, whose body resistance depends on the voltage across it, makes such roots possible.

## Fix
The bench runs with `option method=gear`, which gave clean runs at every corner and temperature tried. A reltol of 1e-4 also cured it, at 20 % more run time. Keep the node range check in the bench. It fails the run if the tap ever passes 1 V or IBP or PGV passes 1.3 V.
