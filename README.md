# OVERT

OVERT is a 2.45 GHz RF energy-harvesting macro in SKY130 (sky130A) for the power island of a battery-free transponder. A four-stage Dickson chain of bulk-drain connected nfet_01v8_lvt devices in deep n-well turns the matched carrier into VOUT. A low-pass L-section (an off-core series coil with Q of 15 and an on-core shunt MIM) matches the chain to 50 ohm, and a clamp, a shunt regulator that compares a divided VOUT with VREF, holds VOUT at a set point of about 1.75 V within the 1.8 V devices' rating and draws nothing that matters below its set point. A power-good detector running from VOUT (a MIM-compensated divider and a two-stage comparator) tells the power island (PGV) and the wafer tester (PG) when VOUT has crossed 1.0 V. Below the comparator's working range a guard (pg_guard), which also runs from VOUT alone, pulls the comparator output and PGV low, from about 0.75 V down at 0 C and 0.58 V down at 70 C, and after a fast drop of VOUT it drives them from a store that keeps the earlier VOUT. On every rise it also holds PG_V, PGV and the divider's tap low until the detector's bias runs, so that the comparator first decides with its bias settled and its tap rising from 0 V; after a rise from 0 V to 1.2 V in 1 us PGV rises 12.0, 14.5 and 10.4 us into the rise at tt, ss_cold and ff_hot (`signoff sim signoff/overt.toml pgstart --corner tt,ss_cold,ff_hot`). Because the buffer's regular-Vt devices are slow below about 0.6 V, the guard also takes PGV low through its own lvt path as soon as the comparator output falls. A 4-bit load sink loads VOUT in test mode.

```
 50 ohm source        off-core coil            macro boundary
 RFIN --------------- (series, Q 15) --+-- RFC --> rect_chain --+--> VOUT ---------------------+
   |                                   |           (4 stages,   |                              |
 match: RFIN wire                match: shunt MIM   DNW)         +-- clamp (shunt regulator)    |
                                                                 +-- pg_divider -- TAP --+      |
                                             VREF 0.4 V --------------------> pg_comparator <-- pg_bias
                                                                                   |
                                                        pg_buffer --> PGV <--------+--> level_shifter --> PG (VDDT)
                                                   pg_guard (on VOUT) pulls PG_V and PGV low at low VOUT and until the bias runs
 IREF 1 uA --> load_sink (4 bit, on VOUT) <-- CODE[3:0]
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RFIN | in | RF | 50 ohm input at 2.45 GHz; the off-core series coil runs from here to RFC |
| RFC | in | RF | chain input and shunt arm of the L-section |
| VOUT | out | VOUT | rectified output, 0.9 to 1.98 V in operation |
| VSS | supply | | ground |
| VREF | in | bench | 0.4 V reference for the detector and the clamp; at 0 V the clamp falls back to its diode stack |
| IREF | in | bench | 1 uA reference for the load sink; must be open or at 0 V while VDDT is at 0 V, because the sink's switch pfets, whose n-wells sit on VDDT, would then pass IREF to the sink's gates |
| VDDT | supply | VDDT | tester supply, 1.62 to 1.98 V, 0 V in the field |
| PG | out | VDDT | power-good for the tester, held low while VOUT is below about 0.6 V and on every rise until the detector's bias runs; back 12 to 23 us after VOUT returns from under the guard's level (pgdet at each corner, the note Power-good early on a rise from 0 V) |
| PGV | out | VOUT | power-good for the power island, valid without VDDT, low on every rise from 0 V until VOUT passes the rising threshold; on a fall, low below the falling threshold once the detector has decided, which on a fall of 0.25 V/us is from 0.677 V down (`make pglow` at each corner) |
| CODE0 to CODE3 | in | VDDT | load sink code, CODE0 the LSB; held at 0 outside test mode |

The sequencer pins (TM, CLK, RST_N, SO and DONE) come with the sequencer, which is not built yet.

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit b5662fe (`signoff run signoff/overt.toml`, build/signoff/overt/spec/values.csv and each run's log), on the schematic with estimated junction and wire loads. Each row runs at the corners that it names, and a cell reads "not run" where the row names no run there. Rows with samples give the range over their samples. That run ended SIGNOFF OPEN, with every failing row on signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vout_headline (harvest) | at least 1.0 V | 1.7626 V | 1.7612 V | 1.7415 V | met |
| s11 (harvest), tt at 0 / 25 / 70 C | at most -8 dB | -22.88 / -25.02 / -25.03 dB | not run | not run | met |
| main_tt, main_corners (harvest) | pg_ok = 1 | 1 | 1 | 1 | met |
| vout_overdrive | at most 1.95 V | 1.8267 V | 1.8362 V | 1.8152 V | met |
| idle_current, tt at 0 / 25 / 70 C | at most 400 nA | 246.0 / 258.3 / 284.1 nA | not run | not run | met |
| clamp_phase_margin (clamploop) | at least 45 degrees | 65.5 degrees | 80.9 degrees | 64.9 degrees | met |
| pg_rise (20 samples, VDDT 1.62 and 1.98 V) | 0.94 to 1.06 V | 0.987 to 1.022 V | 0.986 to 1.021 V | 0.987 to 1.022 V | met |
| pg_hysteresis (20 samples) | at least 30 mV | 49.7 mV worst | 48.4 mV worst | 48.2 mV worst | met |
| pg_startup (20 samples) | start_ok = 1 | 1 | 1 | 1 | met |
| pg_start_fast (project, VDDT 0, 1.62 and 1.98 V) | start_ok = 1 | 1 | 1 | 1 | met |
| pg_low_after_step (project, 20 samples) | low_ok = 1 | 1 | 1 | 1 | met |
| pg_low_vout (project, 20 samples) | low_vout_ok = 1 | 1 | 1 | 1 | met |
| pg_decision (project, 20 samples, VOUT stepped from 0.90 to 1.09 V) | at most 1 us | 0.441 to 0.700 us | 0.510 to 0.849 us | 0.365 to 0.554 us | met |
| pg_tap_tracking (project, 20 samples) | at most 10 % | 2.07 to 2.78 % | 3.91 to 5.14 % | 2.69 to 3.64 % | met |
| sink_inl (30 samples) | at most 0.5 LSB | 0.015 to 0.124 LSB | 0.016 to 0.127 LSB | 0.013 to 0.118 LSB | met |
| sink_dnl (30 samples) | at most 0.5 LSB | 0.022 to 0.170 LSB | 0.025 to 0.172 LSB | 0.017 to 0.163 LSB | met |
| field_pgv, field_vout (project) | pgv_ok = 1, at least 1.0 V | 1, 1.7626 V | not run | not run | met |
| turnon_peak (project, +5 and -10 dBm) | at most 1.98 V | 1.8980 V | 1.9564 V | 1.8717 V | met |
| turnon_ringing (project) | at most 1 reversal | 0 | 0 | 0 | met |
| fallback_vout (project, VREF at 0 V) | at least 1.0 V | 1.2699 V | 1.3546 V | 1.0554 V | met |
| clamp_idle (project), tt at 0 / 25 / 70 C | at most 100 nA | 53.8 / 56.6 / 62.8 nA | not run | not run | met |
| sensitivity_m14 (stretch) | at least 1.0 V | -0.3997 V | not run | not run | unmet |
| pce_m5 (stretch, 30 kohm load) | at least 10 % | 9.26 % | not run | not run | unmet |

At -10 dBm the clamp holds VOUT at its set point, and in the same run it took 1.82, 0.35 and 2.49 uA at tt, ss_cold and ff_hot (`iclamp_ua` of harvest). harvest's power-good first rose 0.424, 0.775 and 0.344 us into the rise, and VOUT carried 29.7, 28.1 and 30.8 mV peak to peak of carrier ripple in the last 200 cycles (`vout_ripple_mv`, doc/notes/output_ripple.md). At +5 dBm the clamp took 141.9, 136.4 and 147.8 uA (`iclamp_ua` of overdrive), VOUT peaked at 1.854, 1.860 and 1.845 V, and the last chain device saw at most 1.26, 1.29 and 1.21 V (`stress_v`). In that run the harvest runs at tt and 0 and 70 C gave S11 but no VOUT, because their settled runs started from the 25 C state, and VOUT still moved -3.5 and 7.0 mV in their last microsecond; the case stands on the open list. On the schematic the whole macro holds 1.0 V into 5 uA down to -11.50 dBm at tt, -10.75 dBm at ss_cold and -12.00 dBm at ff_hot, so the headline has at least 0.75 dB of input power to spare (ss_cold), as `make margin` found with the detector of that time (doc/margin.rst, runs `signoff sim signoff/overt.toml margin --corner CORNER --at pav_dbm=POWER`). The turn-on at the weakest power that reaches the set point runs outside CI (the turnon_weak bench, doc/clamp.rst), and stands on the open list for that reason. The stage study that chose four stages of 8 um by 0.3 um devices is in doc/stages.rst. The model, cold start and sequencer are not built yet, and their rows stand on the open list. One planted fault is in: a copy of the detector with its lower divider string one 2 Mohm unit short, which pg_rise catches (signoff's faults check). No drawn chain is in this release: the released design and every figure above use the schematic chain with estimated well and wire loads (chain_layout and chain_extracted on the open list, doc/notes/drawn_chain_ss_cold.md). A negative VOUT in the sensitivity bench means that the chain cannot hold 5 uA at -14 dBm, so the bench's current load pulls VOUT below ground.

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

`tools/setup.sh` installs the system and Python packages that the project uses and checks that ngspice, `signoff` and the PDK are present. `make BENCH CORNER=ss_cold` runs any bench (harvest, overdrive, sensitivity, pce, field, idle, pgdet, pgstart, sink, turnon, clamploop, fallback, clamp_idle) at one corner, `make turnon_weak CORNER=tt` runs the clamp's turn-on at the weakest power that reaches its set point (outside CI, doc/clamp.rst), `make pglow CORNER=ss_cold` runs the detector on a slow ramp down to 0 V and after steps from 1.0 V to 0.8 to 0.1 V, on falls of 0.25 V/us from 1.98 and 1.1 V, and on a drop from 1.98 V to 1.0 V in 1 us, with VDDT at 0, 1.62 and 1.98 V (outside CI, the note PGV high at low VOUT), `make macro_start` runs the whole macro's start from 0 V at -10 dBm into 5 uA and reads the VOUT at which PG and PGV first rise (outside CI, the note Power-good early on a rise from 0 V), `make corners` runs them all at the three corners, and `make stages` repeats the stage study of doc/stages.rst. `make margin` finds the headline's margin in input power at each corner (doc/margin.rst, about 60 CPU minutes, outside CI), `make rf-states` finds the settled VOUT and clamp GATE from which harvest, field and overdrive start (benches/rf_states.inc), `make rf-compare` repeats the comparison of the short RF runs with the long ones (doc/rf_runs.rst), and `python3 tools/cpu_table.py` prints each bench's CPU minutes from the run folders of the last `signoff run`.

The locked corners do not cross the specification's ranges, so `make crossings` runs each block's shortest bench outside CI at seven crossing corners (slow and hot, fast and cold, fast and hot at the lowest VDDT, transistors against passives, and the chain's nfet against the clamp's pfet), three ngspice runs at a time, and records them in the document Crossing runs. `make crossings ONLY=block` runs the block benches alone, and `ONLY=rf` harvest and overdrive. `make mismatch` runs harvest and overdrive with five fixed-seed mismatch samples at ss_cold and records them in the document Mismatch runs.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and overt_top |
| models/coil.spice | the off-core matching coil |
| benches/ | ngspice testbenches |
| overt/ | measurement code (RF figures, sink linearity) |
| tests/ | pytest tests of the measurement code |
| tools/ | set-up, the stage study, the RF run comparison, the RF starting states and the CPU table |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design review, stage study, clamp, RF run comparison, design notes and attempts |

## Run time

Every whole-macro RF bench runs 2 us from near its settled state (doc/rf_runs.rst). harvest and field first run a rise from 0.90 V with power-good low at 32 points a carrier cycle, which stops 200 ns after power-good has risen, and then a settled run of 2 us at 48 points a cycle, because 32 and 40 points moved S11 by more than 0.2 dB at some corner. The comparison in doc/rf_runs.rst was made with the earlier two-diode clamp (commit f6cf3e3), and it chose the time steps. With the regulating clamp VOUT approaches its set point with a time constant of 4.6 us at tt and about 16 us at ss_cold (exponential fits to the 6 us harvest runs that `make rf-states` made for the present benches/rf_states.inc), so a run from 0.90 V no longer settles within 8 us, and the settled runs of harvest, field and overdrive start VOUT and the clamp's GATE from the values that `make rf-states` finds at each corner (benches/rf_states.inc, doc/notes/regulated_vout_settling.md). The comparison with long runs has not been repeated for the regulating clamp. overdrive, pce and sensitivity store 32 points a cycle. Before this, each RF run took 8 us at 48 points a cycle, and CI ran past its 2-hour limit.

`.ci/run` prints its wall time and its CPU time (the user and system time of all its children) on its last line, and before it each bench's runs and CPU minutes (`python3 tools/cpu_table.py`, which reads the CPU time that each run's ngspice process reports at its end from the spec runs; the planted fault's runs are left out of the table but not of the total). The clean-clone run of commit b5662fe on this machine's 8 cores, with nothing else running, gave:

| Bench | Runs | CPU minutes |
|---|---|---|
| harvest | 6 | 87.6 |
| overdrive | 3 | 37.4 |
| pgdet | 120 | 23.7 |
| turnon | 3 | 15.5 |
| field | 1 | 10.2 |
| fallback | 3 | 6.8 |
| pce | 1 | 6.7 |
| sensitivity | 1 | 6.6 |
| pgstart | 9 | 3.2 |
| sink | 90 | 3.0 |
| clamploop | 3 | 0.2 |
| idle, clamp_idle | 6 | 0.1 |
| all spec runs | 246 | 201.1 |

That run took 1953 s of wall time and 225.5 CPU minutes in all, the rest being the planted fault's runs, the tests, the measurement scripts and signoff itself. This is over CI's budget, and the open list says so (ci_cpu_budget). The machine was slower than the one that made the earlier tables: a pgdet run of commit 81a2b56, before the detector's start-up hold, took 6.2 CPU seconds here against about 3 in the run of commit 23e7b01, whose table summed 73.8 CPU minutes for the same benches but pgstart.

CI's budget is 100 CPU minutes, so that a machine with 2 cores, or one half as fast, still finishes inside CI's 2-hour limit. harvest runs six times, because signoff runs the plain tt corner for vout_headline and main_tt and tt at 0, 25 and 70 C for s11.
