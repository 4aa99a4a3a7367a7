# vout_headline, attempt 2: larger coupling capacitors

## Change

The coupling capacitors went from 10 um to 14 um square (200 to 400 fF), to lose less of the carrier across them at the cost of more bottom-plate capacitance on RFC. The L-section was redesigned for the new chain at tt.

## Run

`python3 tools/stages.py run --only n4_w3_l0.3_c14`, and the harvest bench of the whole macro with this chain at tt (`signoff sim signoff/overt.toml harvest --corner tt`).

## Figure

The stage run gave 0.945 V at tt, 0.070 V at ss_cold and 0.416 V at ff_hot. With the detector, clamp and idle sink connected, harvest at tt ended at 0.932 V, still moving by 1.6 mV in its last microsecond, with S11 of -28.3 dB and no power-good.
