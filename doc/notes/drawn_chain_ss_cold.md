# The drawn chain loses the headline's margin at ss_cold

## Seen

With the chain drawn and its island junctions and wiring extracted, the old match (29.7 nH with a
17 fF shunt MIM) gave S11 of -1.3 dB and a collapsing VOUT at tt. The match was moved to a 25 nH
coil with no shunt MIM, which gave S11 of -12.5 dB at tt on the chain alone; 26.3 nH gave -20.9 dB
at tt but left the chain with no upper state at ss_cold. On the whole macro with the extracted chain
(`signoff sim signoff/overt.toml harvest --corner ss_cold --at temp=0 --at run_time=6u`, in the runs
of `make rf-states`), the rise from 0.90 V reached only 0.98 V in 5 us, so power-good did not rise,
and the settled run fell from 1.35 V to 1.17 V in 6 us and was still falling. At tt VOUT approached
about 1.75 V.

## Cause

The extracted islands, their junction diodes and the wiring add more capacitance at RFC than the
whole shunt arm of the L-section needs, so the arm is the chain itself, with an input Q of about 27.
Such a narrow match moves with the chain's input capacitance over process and temperature, and at
ss_cold the chain sits near the edge of its upper state at -10 dBm. The chain alone into 5 uA and
400 nA held 1.35 V there in its own bench, started from its settled node voltages, while the whole
macro, started from a ladder in even steps, fell below it. Which of the two differences moves it
off the upper state has not been measured.

## Fix

Not done. The drawn chain is kept out of the released design until the chain and match are
redesigned for the drawn capacitance (for example fewer or smaller coupling capacitors, or a
smaller deep n-well), so that the match has a shunt element of its own again.
