Clamp
=====

The clamp is a shunt regulator on VOUT. Two diode-connected pfet_01v8 devices and an nfet in series
carry the current from VOUT to VSS, and an error amplifier drives the nfet's gate from a resistor-ratio
tap of VOUT against VREF. The path holds VOUT at a set point of about 1.75 V from a microamp up to the
160 uA that the chain delivers at +5 dBm, and it is off below the set point, so at the 1.2 V idle point
the clamp takes under 65 nA. With VREF missing the amplifier turns the series device fully on and the clamp
falls back to the plain diode stack.

A plain stack cannot serve (design review R17, R22 and R24): sized to hold VOUT under 1.95 V at +5 dBm
slow and cold, it leaks microamps at 1.2 V and 70 C, and a stack switched on above a trip cycles at
ff_hot.

Circuit
-------

The clamp is ``cells/clamp.spice``, a level above two leaf cells that meet at the series device's gate
(GATE) and the stack's middle node (MID). The split lets the clamploop bench open the loop at GATE.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Devices
     - Job
   * - Stack
     - clamp_stack
     - two diode-connected pfet_01v8, 4 mm by 0.35 um each, each n-well on its source
     - sets VOUT where the series device is fully on, 1.81 V at 160 uA at ss_cold and 1.05 V at
       5 uA at ff_hot with VREF missing
   * - Series device
     - clamp_stack
     - nfet_01v8_lvt, 100 um by 0.5 um
     - 150 uA at 0.51 to 0.60 V of gate, under 1 nA off at 70 C
   * - Coupling
     - clamp_amp
     - 2 pF MIM from VOUT and 4.6 kohm into GATE
     - carries the loop above its amplifier's corner and lifts GATE by 0.87 of an abrupt rise
   * - Divider
     - clamp_amp
     - res_xhigh_po of 44 and 12 Mohm with 1 pF and 3.5 pF across them
     - tap at 0.214 of VOUT, 21 nA at 1.2 V
   * - VREF filter
     - clamp_amp
     - 2 Mohm and 5 pF
     - keeps the kick of the detector's input pair on VREF out of the amplifier
   * - Amplifier
     - clamp_amp
     - lvt pfet pair, nfet and pfet mirrors with an output gain of 4
     - drives GATE from 0 V to VOUT, biased at about 10 nA from VOUT through 80 Mohm
   * - Boost
     - clamp_amp
     - 0.6 pF MIM from VOUT and 330 kohm into the amplifier's tail
     - tail current in proportion to the rise of VOUT, through a 0.2 us lag
   * - Adaptive bias
     - clamp_amp
     - pfet_01v8 of 40 um sharing the upper stack device's gate
     - adds 1/100 of the stack current to the tail
   * - Hold
     - clamp_amp
     - lvt nfet on GATE, released by a standard-threshold nfet from the bias node
     - keeps GATE low while VOUT is too low to run the amplifier

Set point
---------

The amplifier balances with its tap about 20 mV below VREF, an offset of its output mirrors, and the
divider's ratio of 22 units over 6 takes that offset in, so the set point is 1.73 to 1.77 V at 1 uA over
the corners. It rises by 65 to 90 mV up to 160 uA, where the amplifier's gain falls. At ss_cold above
about 80 uA the stack itself needs more than the set point, the series device is fully on, and the
stack's level sets VOUT (1.84 V at 160 uA). The fed-current points of the clamploop bench below give
VOUT at each current.

Loop
----

The loop runs from VOUT through the divider and the amplifier to GATE, and through the coupling
capacitor straight to GATE, then through the series device back to VOUT. VOUT's node is an integrator
on the chain's capacitance, and the amplifier's output is a second one on the coupling capacitor. The
coupling capacitor adds a zero at the amplifier's transconductance over its capacitance, far below
the crossover, so the loop crosses unity at 90 degrees of phase less a little for the 4.6 kohm and the
stack's nodes. Its crossover follows the series device's transconductance, from about 1 MHz at
1 uA to 100 MHz at 160 uA, and the adaptive bias raises the amplifier's transconductance with the
current so that the zero keeps its distance.

The clamploop bench feeds VOUT from a current source beside the chain itself with its carrier off, so
VOUT carries the chain's output MIM, its islands, its deep n-well and its devices, together with the
detector and the idle sink wired as in the macro. It opens the wire between the amplifier's GATE and the
series device's gate, every loop through the series device passes there, and injects a voltage, then a
current, to get the loop gain by the general feedback theorem. Run it at one corner with::

    signoff sim signoff/overt.toml clamploop --corner tt

The figures below are from the sign-off run of ``.ci/run`` on a clean clone of commit 4877eaf.

.. list-table:: Loop gain (clamploop, schematic)
   :header-rows: 1

   * - Fed current
     - tt crossover, margin
     - ss_cold crossover, margin
     - ff_hot crossover, margin
   * - 1 uA
     - 0.76 MHz, 97.2 deg
     - 0.85 MHz, 95.2 deg
     - 0.57 MHz, 101.4 deg
   * - 5 uA
     - 4.8 MHz, 90.3 deg
     - 4.9 MHz, 89.8 deg
     - 4.4 MHz, 91.2 deg
   * - 20 uA
     - 18.2 MHz, 84.4 deg
     - 18.0 MHz, 83.6 deg
     - 17.3 MHz, 85.8 deg
   * - 80 uA
     - 57 MHz, 70.9 deg
     - 44 MHz, 80.7 deg
     - 57 MHz, 73.4 deg
   * - 160 uA
     - 83 MHz, 65.2 deg
     - 0.40 MHz, 119.8 deg
     - 92 MHz, 64.4 deg

The detector and sink take about 0.3 uA of the fed current and the amplifier up to 6 uA at 160 uA,
so the stack carries 0.6 to 0.75 uA at the first point and 153 uA at the last. At ss_cold and 160 uA
the series device is fully on and the loop gain is barely above unity. The phase stays above -120
degrees wherever the gain exceeds unity, so the loop has no conditional crossing of -180 degrees.

Turn-on and the fast path
-------------------------

An abrupt +5 dBm carrier lifts VOUT at about 25 V/us through the set point, and no nanoamp amplifier can
follow that. The coupling capacitor can. From the 1.2 V idle point it lifts GATE by 0.87 of the rise,
so the series device conducts by about 1.85 to 1.9 V without waiting for the amplifier. From 0 V the
hold keeps GATE low until the amplifier can run, the coupling then lifts GATE, and the stack catches
VOUT at its own level, from where the amplifier brings it to the set point in about 0.5 us.

The same coupling would lift GATE during a cold start, so the amplifier must sink its current below the
set point. The boost supplies it. It feeds the tail with its capacitor's current, whose four-fold
mirror is 1.2 times the coupling current at any slope, so GATE stays below conduction on the slowest
rise and on a -10 dBm start alike. The boost's 0.2 us lag keeps it small during the 20 ns of a +5 dBm
edge. Above the set point the steered boost and the adaptive bias give the amplifier microamps for a few microseconds, which
brings VOUT back to the set point. Below about 1 V of VOUT the pair has no headroom, and the hold keeps
GATE low.

The turnon bench runs the chain, match, coil and clamp alone, with the carrier switched on by a 1 ns
envelope through 50 ohm, from VOUT of 0 V and of 1.2 V, at 32 points a carrier cycle. It prints each
case's peak VOUT (carrier ripple included), its VOUT over the last 100 ns, the spread of 50 ns means over
the last 400 ns, and the reversals of their slope beyond 1 mV, which sustained ringing would show. Run
it with::

    signoff sim signoff/overt.toml turnon --corner tt

The sign-off run of ``.ci/run`` on a clean clone of commit 4877eaf gave the figures below.

.. list-table:: Peak VOUT and settling (turnon, schematic)
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - +5 dBm from 0 V (1.2 us)
     - 1.866 V, ends 1.834 V
     - 1.827 V, ends 1.800 V
     - 1.861 V, ends 1.826 V
   * - +5 dBm from 1.2 V (0.6 us)
     - 1.898 V, ends 1.832 V
     - 1.923 V, ends 1.847 V
     - 1.872 V, ends 1.820 V
   * - -10 dBm from 0 V (2.6 us)
     - 1.858 V, ends 1.813 V
     - 1.956 V, ends 1.892 V
     - 1.776 V, ends 1.757 V
   * - -10 dBm from 1.2 V (1.3 us)
     - 1.791 V, ends 1.773 V
     - 1.811 V, ends 1.794 V
     - 1.761 V, ends 1.742 V
   * - Worst spread of 50 ns means
     - 20.4 mV
     - 32.8 mV
     - 9.8 mV
   * - Reversals
     - 0
     - 0
     - 0

Every case settles without a reversal, so no case rings. The spread is the last part of a one-way
approach to the set point, which the amplifier finishes at its own speed, largest after the -10 dBm
start from 0 V at ss_cold. The bench costs 2.6 to 3.0 CPU minutes a corner.

The slowest abrupt turn-on lies at the power at which the chain, with only the clamp's idle load,
settles just above the set point (design review R27): about -14 dBm at tt and ff_hot and -13 dBm at
ss_cold. There VOUT needs about 9 us from 1.2 V to reach the set point and passes it at under
0.1 V/us, so each corner costs about 10 CPU minutes, and the case is kept out of CI as the turnon_weak
bench. Its power is the parameter weak_dbm::

    signoff sim signoff/overt.toml turnon_weak --corner tt
    signoff sim signoff/overt.toml turnon_weak --corner ss_cold --at weak_dbm=-13

.. list-table:: Turn-on at the weakest power that reaches the set point (turnon_weak, schematic)
   :header-rows: 1

   * - Corner, power
     - From 0 V (16 us)
     - From 1.2 V (10 us)
     - Stack current at the end
   * - tt, -14 dBm
     - 1.815 V, ends 1.800 V
     - 1.790 V, ends 1.775 V
     - 0.012 uA
   * - ss_cold, -13 dBm
     - 1.889 V, ends 1.874 V
     - 1.838 V, ends 1.824 V
     - 0.007 uA
   * - ff_hot, -14 dBm
     - 1.780 V, ends 1.746 V
     - 1.742 V, ends 1.728 V
     - 0.33 uA

At these powers the chain's own level bounds VOUT, and the clamp takes nanoamps. One dB more at
ss_cold (-12 dBm) gives the slowest catch seen: VOUT peaks at 1.928 V from 0 V and ends at 1.808 V
with 1.3 uA in the stack. No case reverses its slope in the last 400 ns.

Idle current
------------

The idle bench holds VOUT at 1.85 V through 10 ohm, where the clamp conducts fully, then ramps it to
1.2 V over 10 us and takes the current over the last 100 us of a 400 us transient, so a path left on
would show. The macro's total, with the detector and the idle sink, is the row idle_current::

    signoff sim signoff/overt.toml idle --corner tt --at temp=0,25,70

The sign-off run of ``.ci/run`` on a clean clone of commit 4877eaf gave the figures below.

.. list-table:: Idle current at VOUT of 1.2 V (idle, schematic, tt)
   :header-rows: 1

   * - 0 C
     - 25 C
     - 70 C
     - Limit
   * - 173.4 nA
     - 184.6 nA
     - 207.3 nA
     - 400 nA

The clamp_idle bench runs the clamp alone through the same ramp and prints its own current, which the
project row clamp_idle holds to the clamp's 100 nA share of the budget::

    signoff sim signoff/overt.toml clamp_idle --corner tt --at temp=0,25,70

The sign-off run of ``.ci/run`` on a clean clone of commit 4877eaf gave the figures below.

.. list-table:: Clamp current at VOUT of 1.2 V (clamp_idle, schematic, tt)
   :header-rows: 1

   * - 0 C
     - 25 C
     - 70 C
     - Limit
   * - 53.8 nA
     - 56.6 nA
     - 62.8 nA
     - 100 nA

The divider takes 21 nA of it and the bias, tail and hold most of the rest. GATE sits under 3 mV after
the ramp at every temperature, so the series device is off.

Fallback
--------

With VREF at 0 V the pair's reference side takes the whole tail and the output mirror drives GATE to
VOUT, so the stack alone sets VOUT. The fallback bench runs the chain, match, coil and clamp at
-10 dBm into 5 uA with VREF at 0 V through 10 kohm, from 1.0 V for 3 us, and prints VOUT over the last
200 ns::

    signoff sim signoff/overt.toml fallback --corner tt

The figures below are from ``signoff sim signoff/overt.toml fallback --corner tt,ss_cold,ff_hot -j 3``
on the 3 us bench of this document. At ss_cold VOUT still rose by 1.2 mV over its last 200 ns, so its
figure is a lower bound.

.. list-table:: VOUT with VREF at 0 V (fallback, schematic)
   :header-rows: 1

   * - tt
     - ss_cold
     - ff_hot
     - Limit (project row fallback_vout)
   * - 1.270 V
     - 1.355 V
     - 1.055 V
     - 1.0 V

The limit of 1.0 V is the detector's rising threshold, so that a reference that starts from VOUT
can start. The stack's level at ff_hot leaves 55 mV of that.

Overdrive
---------

The overdrive bench runs the whole macro unloaded at +5 dBm for 2 us from its settled VOUT and GATE
(benches/rf_states.inc) and prints VOUT over the last 200 carrier cycles, the stack current over the
last microsecond and the largest drop across the last chain device. The figures below are from the
sign-off run of ``.ci/run`` on a clean clone of commit af96a9c::

    signoff sim signoff/overt.toml overdrive --corner tt

.. list-table:: +5 dBm, unloaded (overdrive, schematic)
   :header-rows: 1

   * - Corner
     - VOUT
     - Peak VOUT
     - Stack current
     - Largest chain device drop
     - CPU
   * - tt
     - 1.8267 V
     - 1.855 V
     - 142.0 uA
     - 1.26 V
     - 3.8 minutes
   * - ss_cold
     - 1.8362 V
     - 1.861 V
     - 136.5 uA
     - 1.29 V
     - 3.9 minutes
   * - ff_hot
     - 1.8152 V
     - 1.846 V
     - 147.9 uA
     - 1.21 V
     - 3.7 minutes

VOUT stays under the 1.93 V budget and the specification's 1.95 V at every corner.

Settling at light load
----------------------

At -10 dBm the clamp carries only 0.4 to 3 uA. GATE then follows VOUT mainly through the coupling
capacitor, so the clamp's conductance is about 20 uS, and against the chain's pumping capacitors VOUT
approaches the set point with a time constant of about 4.6 us at tt and 16 us at ss_cold, without
a reversal (exponential fits to the 6 us harvest runs of ``make rf-states``). The amplifier's nanoamp tail moves GATE by about 20 mV/us, so the set point is reached
after several microseconds (doc/notes/regulated_vout_settling.md). The product needs no faster
settling, but the 2 us settled runs of harvest, field and overdrive must start close to it, so they
start VOUT and GATE from the per-corner values in benches/rf_states.inc, which ``make rf-states``
finds from 6 us runs of each bench.

The clamploop bench holds the chain with its carrier off, where the chain's devices are off and its
pumping capacitors are not seen at VOUT. With the carrier on they lower the crossover at light load.
The transient benches cover that case: no turnon case reverses its slope, and the settled runs
approach their final values in one direction.

Limits of this design
---------------------

The clamp adds about 4 pF to VOUT (the coupling, boost and divider capacitors), several times the
chain's own capacitance, so a weak carrier charges VOUT that much more slowly. In the turnon bench,
which carries only the chain, the match, the coil and the clamp, a -10 dBm turn-on from 0 V reaches
the set point in about 1.3 us at tt and 1.7 us at ss_cold. In the macro the detector and the idle
sink also sit on VOUT, so its turn-on is slower than these figures. The amplifier's boost also takes
about 0.5 uA of the chain's 5 to 10 uA during such a rise.

The set point moves with the amplifier's output offset, from 1.73 V to 1.84 V over corners and
current. On a -10 dBm start from 0 V at ss_cold VOUT passes 1.95 V for a moment, 24 mV under the rating,
because the amplifier must swing GATE by about 0.3 V after a slow rise crosses the set point.

The turnon bench does not carry the detector, so the kick of its input pair on VREF is not in these
runs. The clamp's 10 us filter on VREF takes it out.
