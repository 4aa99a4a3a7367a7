# vout_headline, attempt 4: low-pass L-section

## Change

The coil moved from shunt at RFC to series between RFIN and RFC, and the on-core MIM from series to shunt at RFC, so that the chain's input capacitance forms most of the shunt arm. The stage study was run again with this match, adding device widths of 8 and 12 um.

## Run

`make stages` (tools/stages.py), recorded in doc/stages.rst, and the harvest bench of the whole macro at the three corners.

## Figure

Four stages of 8 um by 0.3 um with 14 um coupling capacitors gave the highest lowest VOUT of the study, above 2 V at every corner before the clamp. The harvest figures with the whole macro are in the README.
