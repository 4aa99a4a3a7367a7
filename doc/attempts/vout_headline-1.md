# vout_headline, attempt 1: stage count, width and length

## Change

The stage study ran N of 4, 8 and 16 with device widths of 2, 3 and 5 um and lengths of 0.3 and 0.5 um, and 3 um by 0.15 um at N = 4. Each variant got its own L-section, designed where the chain holds 5.4 uA into 1.4 V at tt, and the chain carried its estimated p-well, bottom-plate and wiring capacitance.

## Run

`make stages` (tools/stages.py), recorded in doc/stages.rst. VOUT is the mean of the last 200 carrier cycles of a 3 us run at -10 dBm into 5 uA, without the detector, clamp or sink.

## Figure

The best variant, four stages of 3 um by 0.3 um, gave 0.933 V at tt, 0.023 V at ss_cold and 0.368 V at ff_hot. Eight and sixteen stages could not hold 5 uA at any corner.
