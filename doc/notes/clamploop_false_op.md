# False operating point in the loop bench

## Seen

At ss_cold with 160 uA fed into VOUT, the operating point of the clamploop bench put VOUT at 2.036 V with 1.064 mA through the stack, more than six times the current that any source in the deck delivers. The same deck with a 0 V source in series with the stack found 1.832 V and 154 uA.

## Cause

The solver accepted a point that does not meet the currents at VOUT, on a node where a 4 mm stack, a 100 um series device and megohm dividers meet. Nothing in the log marked it.

## Fix

The bench sets node values near regulation before the operating point, and refuses a point whose stack current lies outside 0.9 to 1.0 of the current fed, which stops the run with an error.

## Seen again

After the detector gained its low-VOUT guard and its faster output stage, the operating point at tt
with 1 uA fed in put VOUT at 0.955 V on the schematic chain and 1.004 V on the extracted one, and the
bench stopped with its error (`signoff sim signoff/overt.toml clamploop --corner tt`). A transient
from 1.78 V followed by an operating point found 1.757 V with 0.58 uA through the stack, so the
regulating point exists and the solver had not found it.

## Fix

The node set also holds the comparator's inner nodes and the guard's nodes at their values in the
20 uA operating point, after which every feed current finds a regulating point.
