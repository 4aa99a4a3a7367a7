Clamp current
=============

The clamp is two diode-connected pfet_01v8 devices in series from VOUT to VSS, each in its own n-well
tied to its source. Its width follows from the current that the chain pushes into it at +5 dBm, which
the overdrive bench prints as ``iclamp_ua`` (the mean drain current of the upper device over the last
microsecond of an 8 us run, with no bench load).

The figures below were printed by ``make corners`` (doc/corners.txt), on the schematic with 3.2 mm of
width at L = 0.5 um in each device.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp current (uA)
     - VOUT (V)
     - VOUT peak (V)
     - Largest drop across a chain device (V)
   * - tt
     - 148.7
     - 1.780
     - 1.801
     - 1.25
   * - ss_cold
     - 142.0
     - 1.916
     - 1.936
     - 1.31
   * - ff_hot
     - 156.4
     - 1.563
     - 1.584
     - 1.15

The chain delivers 142 to 156 uA at every corner. At ss_cold the two diodes need 1.92 V to carry it,
which leaves 34 mV to the specification's 1.95 V. A wider clamp would hold VOUT lower there, but it
leaks in proportion at 1.2 V, where the idle row allows 400 nA for the clamp, detector and sink
together. With this width the idle bench reads 357.7 nA at tt, 103.6 nA at ss_cold and 5.3 uA at ff_hot
(``make corners``). The ff_hot figure is no row of the specification, which states the idle current at
the typical corner, but it loads VOUT in the harvest bench at ff_hot. DC sweeps of the clamp alone give
the trade against length in doc/notes/clamp_leakage.md.
