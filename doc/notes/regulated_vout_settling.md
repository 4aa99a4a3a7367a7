# Regulated VOUT did not settle in the 2 us RF runs

## Seen

With the regulating clamp, harvest's settled run (2 us from 1.75 V with the ladder in proportion)
drifted -17.8 mV at tt, +30.8 mV at ss_cold and +4.3 mV at ff_hot over its last microsecond, so it gave
no VOUT and pg_ok was 0 at every corner. overdrive drifted 13.6 mV at ss_cold. The runs were
`signoff sim signoff/overt.toml harvest field overdrive --corner tt,ss_cold,ff_hot`. Runs of the chain,
match, coil and clamp into 5 uA, in working decks kept outside the project, showed VOUT overshooting to
1.86 V at tt and then falling by about 20 mV/us, still 30 mV above its final value after 5 us.

## Cause

At -10 dBm the clamp carries only 0.4 to 3 uA. GATE follows VOUT through the 2 pF coupling capacitor,
so the clamp's conductance is about 0.87 of the path's transconductance, some 20 uS at 2 uA, and the
chain's pumping capacitors make VOUT approach the set point with a time constant of about 4 us at tt
and longer at ss_cold. The amplifier's nanoamp tail moves GATE by only about 20 mV/us, so a start with
GATE at the value that the operating point gives (0.29 V at tt against 0.37 V settled) lets VOUT
overshoot first. The approach has no reversal, and the product needs no faster settling, but a 2 us
run cannot reach it.

## Fix

The settled runs of harvest, field and overdrive start VOUT and GATE at their settled values,
recorded per corner in benches/rf_states.inc by `make rf-states`, which runs each bench for 6 us and
extrapolates its 100 ns means over one exponential. Started within a few millivolts, the same runs
of the chain and clamp moved 1 mV/us or less. The drift rule is unchanged, so a stale table makes the
runs fail rather than pass.
