# Two harvest mismatch samples gave no VOUT

## Seen

`make mismatch` at ss_cold ran harvest with a 6 us first run to find each sample's settled state
(`signoff sim tools/mismatch.toml harvest --corner ss_cold --samples 5 --at temp=0 --at presettle=1
--at presettle_time=6u`). Samples 3 to 5 settled and met the headline (1.727 to 1.791 V). In samples
1 and 2 the extrapolation over one exponential lay about 145 and 90 mV past the last 100 ns mean, which
the deck refuses, so they stopped with no figure. The nominal run passed signoff's 30-minute limit,
with the machine carrying about 22 simulations on 8 cores. With a 3 us first run, three of five
samples had not settled (drift up to 5.2 mV in the last microsecond).

## Cause

At ss_cold and -10 dBm the clamp carries only 0.3 to 0.6 uA, so VOUT approaches its final value
with a time constant of about 16 us, and mismatch moves the clamp's set point by tens of millivolts.
Where the three means of the first run are nearly evenly spaced, the ratio of their steps is close
to 1 and the extrapolation is ill-conditioned.

## Fix

Not done. A longer first run (12 us or more), or a fit over the whole first run rather than three
means, should give every sample a start close enough for its 2 us settled run. The case stands on
the open list (mismatch_rf).
