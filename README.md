# OVERT

OVERT is a 2.45 GHz RF energy-harvesting macro in SKY130 (sky130A) for the power island of a battery-free transponder. A four-stage Dickson chain of bulk-drain connected nfet_01v8_lvt devices in deep n-well turns the matched carrier into VOUT. A low-pass L-section (an off-core series coil with Q of 15 and an on-core shunt MIM) matches the chain to 50 ohm, and a clamp holds VOUT within the 1.8 V devices' rating. A power-good detector running from VOUT tells the power island (PGV) and the wafer tester (PG) when VOUT has crossed 1.0 V, and a 4-bit load sink loads VOUT in test mode.

```
 50 ohm source        off-core coil            macro boundary
 RFIN --------------- (series, Q 15) --+-- RFC --> rect_chain --+--> VOUT ---------------------+
   |                                   |           (4 stages,   |                              |
 match: RFIN wire                match: shunt MIM   DNW)         +-- clamp (two pfet diodes)    |
                                                                 +-- pg_divider -- TAP --+      |
                                             VREF 0.4 V --------------------> pg_comparator <-- pg_bias
                                                                                   |
                                                        pg_buffer --> PGV <--------+--> level_shifter --> PG (VDDT)
 IREF 1 uA --> load_sink (4 bit, on VOUT) <-- CODE[3:0]
```

## Results

All figures below are from the schematic with estimated junction and wire loads, at the corner named, from the command named. A row marked missed is on the open list (signoff/pending) with its reason.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| vout_headline | at least 1.0 V | 0.93 V, drifting 1.6 mV/us (harvest) | tt | `make harvest` | missed |
| s11 | at most -8 dB | -28.3 dB | tt | `make harvest` | met |
| main_tt | pg_ok = 1 | 0 (VOUT stays below the rising threshold) | tt | `make harvest` | missed |
| vout_overdrive | at most 1.95 V | 1.80 V tt, 1.59 V ff_hot | tt, ff_hot | `make overdrive CORNER=...` | met where run |
| idle_current | at most 400 nA | 237.8 nA | tt | `make idle` | met |
| pg_rise | 0.94 to 1.06 V | 0.988 to 1.013 V, 40 runs | tt | `make pgdet` | met |
| pg_hysteresis | at least 30 mV | 50.5 to 51.8 mV | tt | `make pgdet` | met |
| pg_startup | start_ok = 1 | 1 in 40 runs | tt | `make pgdet` | met |
| sink_inl | at most 0.5 LSB | 0.124 LSB worst of 30 | tt | `make sink` | met |
| sink_dnl | at most 0.5 LSB | 0.170 LSB worst of 30 | tt | `make sink` | met |

The whole sign-off (`signoff run signoff/overt.toml`) runs every row at every corner it names; its last line is the verdict.

## Set-up

You need a Debian machine with ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 and the `signoff` command. `signoff` is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending.

Run the harvest bench at the typical corner:

```
bash tools/setup.sh && make harvest
```

Run the tests and the whole sign-off:

```
bash tools/setup.sh && make test
```

`tools/setup.sh` installs the system and Python packages that the project uses and checks that ngspice, `signoff` and the PDK are present. `make BENCH CORNER=ss_cold` runs any bench (harvest, overdrive, sensitivity, pce, field, idle, pgdet, sink) at one corner, `make corners` runs them all at the three corners, and `make stages` repeats the stage study of doc/stages.rst.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and overt_top |
| models/coil.spice | the off-core matching coil |
| benches/ | ngspice testbenches |
| overt/ | measurement code (RF figures, sink linearity) |
| tests/ | pytest tests of the measurement code |
| tools/ | set-up and the stage study |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design review, stage study, clamp current, design notes and attempts |

## Run time

One harvest run at tt took 18.7 CPU minutes with 64 points a carrier cycle; the benches now store 48 points a cycle. CI wall time is given below once measured.
