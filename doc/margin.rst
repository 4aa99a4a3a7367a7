Headline margin
===============

.. This file is written by tools/margin.py (make margin); edit the tool, not the tables.

At -10 dBm and 5 uA the clamp holds VOUT at its set point of about 1.75 V, so the headline row
(VOUT of 1.0 V or more into 5 uA) shows no power to spare. The margin is stated in input power
instead: the specification's -10 dBm less the lowest available power at which the whole macro,
with its detector, clamp and idle sink, still holds 1.0 V into 5 uA. The figures come from the
schematic with estimated junction and wire loads. The drawn chain will add capacitance at RFC and
take some of the margin away, so the search must be repeated on the extracted chain.

Running the search
------------------

``make margin`` runs tools/margin.py, which searches tt, ss_cold and ff_hot side by side, two
runs at a time unless you set ``MARGIN_JOBS``, and rewrites this file. It exits non-zero when a
run fails, when the margin is negative at some corner, or when the settled runs below disagree.

Decision rule
-------------

Each run of the margin bench starts VOUT at exactly 1.0 V, with the ladder at the
proportions of VOUT that it reaches within 100 ns, and runs 2 us at 32 points a carrier cycle.
Power-good starts high, because the 5 uA is the power island's load, which runs once power-good
has risen. At 1.0 V the detector keeps that state, since VOUT lies between the falling
and rising thresholds.

VOUT then moves towards its settled value, so the run holds when the mean VOUT of its last
200 carrier cycles is 1.0 V or more. That reading is taken only from a run that met the drift
rule (1 mV or less between the windows ending 1 us apart) or that still moves away from
1.0 V. A run that turned back towards 1.0 V, failed, or cannot be read stops the search
with an error. A run that holds must also end with PG and PGV high.

At each corner the search runs -12 and -10 dBm, widens the bracket by its
width while both ends agree (2 times at most), and then bisects it to 0.25 dB. The lowest
power is the bracket's upper end, the lowest power seen to hold, so the bisection never
overstates the margin.

Results
-------

The tables were written by ``make margin`` on 2026-12-21. Each run is
``signoff sim signoff/overt.toml margin --corner CORNER --at pav_dbm=POWER``. CPU minutes are the
user and system time of each ngspice run, with 2 runs at a time on a shared machine. The
powers are the source's setting. The level that overt.rf reads back from the stored source
waveform is up to 0.04 dB lower, because the stored tables interpolate the simulator's own points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest power (dBm)
     - Bracket (dBm)
     - Margin (dB)
     - Runs
     - CPU minutes
   * - tt
     - -11.500
     - -11.750 to -11.500
     - 1.50
     - 5
     - 13.7
   * - ss_cold
     - -10.750
     - -11.000 to -10.750
     - 0.75
     - 5
     - 14.0
   * - ff_hot
     - -12.000
     - -12.250 to -12.000
     - 2.00
     - 6
     - 17.1

The least margin is 0.75 dB, at ss_cold.

Each run's mean VOUT over its last 200 carrier cycles and its drift over the last microsecond:

.. list-table::
   :header-rows: 1

   * - Corner
     - Power (dBm)
     - VOUT, last window (V)
     - Drift (mV)
     - PG, PGV at the end
     - Holds
     - CPU minutes
   * - tt
     - -12.000
     - 0.85655
     - -47.634
     - 0, 0
     - no
     - 2.8
   * - tt
     - -11.750
     - 0.98289
     - -4.813
     - 1, 1
     - no
     - 2.8
   * - tt
     - -11.500
     - 1.10904
     - +31.740
     - 1, 1
     - yes
     - 2.7
   * - tt
     - -11.000
     - 1.35678
     - +98.953
     - 1, 1
     - yes
     - 2.7
   * - tt
     - -10.000
     - 1.69537
     - +128.377
     - 1, 1
     - yes
     - 2.8
   * - ss_cold
     - -12.000
     - 0.49573
     - -180.772
     - 0, 1
     - no
     - 2.7
   * - ss_cold
     - -11.000
     - 0.97049
     - -9.025
     - 1, 1
     - no
     - 2.9
   * - ss_cold
     - -10.750
     - 1.11109
     - +35.653
     - 1, 1
     - yes
     - 2.9
   * - ss_cold
     - -10.500
     - 1.24741
     - +73.327
     - 1, 1
     - yes
     - 2.7
   * - ss_cold
     - -10.000
     - 1.51078
     - +152.339
     - 1, 1
     - yes
     - 2.8
   * - ff_hot
     - -14.000
     - 0.23859
     - -252.139
     - 0, 1
     - no
     - 2.9
   * - ff_hot
     - -13.000
     - 0.62410
     - -112.087
     - 0, 0
     - no
     - 2.7
   * - ff_hot
     - -12.500
     - 0.84318
     - -48.416
     - 0, 0
     - no
     - 2.8
   * - ff_hot
     - -12.250
     - 0.96096
     - -10.481
     - 1, 1
     - no
     - 2.7
   * - ff_hot
     - -12.000
     - 1.07324
     - +19.174
     - 1, 1
     - yes
     - 2.9
   * - ff_hot
     - -10.000
     - 1.68366
     - +103.319
     - 1, 1
     - yes
     - 3.0

Settled runs
------------

The rule was checked at tt against settled runs at both ends of the last bracket.
Each starts VOUT at the level to which the run before it tends, from a first-order fit of that
run's start and two windows, and runs 4 us (``--at start_v=VOUT --at run_time=4u``).
A run that misses the drift rule is followed by another, 3 at most, and only the drift
rule judges them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power (dBm)
     - Start (V)
     - VOUT (V)
     - Drift (mV)
     - Settled
     - Holds
     - Decision run holds
     - CPU minutes
   * - tt
     - -11.500
     - 1.1312
     - 1.16221
     - +2.760
     - no
     - 
     - yes
     - 5.5
   * - tt
     - -11.500
     - 1.1659
     - 1.16869
     - +0.321
     - yes
     - yes
     - yes
     - 5.7
   * - tt
     - -11.750
     - 0.9798
     - 0.97481
     - -0.371
     - yes
     - no
     - no
     - 5.5

Every settled run agreed with its decision run.
