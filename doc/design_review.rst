Design review
=============

The plan was reviewed before design work by readers who had only the specification, the plan
and the locked limits. Each finding below was worked by hand from the kit's model cards, and
the plan was changed where it held. A second reading of the plan added R13 to R15, and
the stage study added R16, which changed the L-section. A review of the first cut added R17
to R21, and a second one, after the RF runs had outgrown CI, added R22 to R28. Runs of the
detector at low VOUT added R29 and R30, and a rise from 0 V added R31. The last
column names what covers each finding in this release, and what will once its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At a fixed 5 uA load each device's higher drop at ss_cold comes off VOUT 2N times, so a
       70 mV corner allowance fails the headline row.
     - high
     - N, W and L are chosen by the lowest VOUT over tt, ss_cold and ff_hot, with an
       L-section for each N.
     - ``make stages`` (doc/stages.rst); harvest at every corner (vout_headline)
   * - R2
     - VOUT could sit at 1.03 V while the rising threshold reaches 1.06 V, so PG fails at a
       corner with VOUT met.
     - high
     - VOUT budget of 1.09 V at every corner; threshold error budget of 45 mV.
     - main_corners; pg_rise
   * - R3
     - A harvest run started near its target already solves PG high, so it cannot show PG
       rising.
     - high
     - Harvest starts VOUT and the ladder at 0.90 V with PG low by .ic, and the detector's bias
       starts on its own. pg_ok needs PG to start low, to rise only once VOUT has reached
       0.94 V, and to stay high through the last 200 carrier cycles.
     - main_tt, main_corners; tests/test_rf.py (swapped edges give pg_ok 0)
   * - R4
     - The chain pushes 100 to 300 uA into the clamp at +5 dBm, and a clamp that leaks little
       at 1.2 V cannot take it.
     - high
     - Two pfet_01v8 diodes, 3.2 mm at L = 0.5 um, sized from the measured 142 to 156 uA.
     - overdrive prints iclamp_ua at every corner (doc/clamp.rst); vout_overdrive;
       idle_current
   * - R5
     - VOUT moves 2N times any error in the stage amplitude, and DC fits leave out 12 to
       20 fF on each series node.
     - high
     - The fit takes each stage's node capacitance and input admittance from a 2.45 GHz
       run of one stage.
     - model_agreement, once the model is built (pending)
   * - R6
     - The level shifter was never run at slow process, 0 C and VDDT of 1.98 V, where its
       loads are strongest.
     - medium
     - Pull-downs sized for a margin of 2 there; pgdet rows run at both VDDT ends.
     - pg_rise, pg_hysteresis, pg_startup at VDDT of 1.62 and 1.98 V
   * - R7
     - A pfet_01v8 hysteresis switch stays off at 0.9 V slow and cold.
     - medium
     - The switch is a pfet_01v8_lvt.
     - pg_hysteresis at ss_cold
   * - R8
     - A die whose PG never rose reads code 0, like one that lost PG at 1 uA.
     - medium
     - A valid bit is shifted out ahead of the record.
     - seq_bench and seq_bench_levels, once the sequencer is built (pending)
   * - R9
     - Stepping on after PG falls drags VOUT below the detector's 0.9 V floor, where a
       spurious high can overwrite the record.
     - medium
     - The sequencer stops at the first synchronised PG low and releases the sink.
     - seq_bench, once the sequencer is built (pending)
   * - R10
     - One coil both resonates and transforms, so the match budget of 60% fails at a chain
       input Q of 6.
     - medium
     - Match budget of 55%, chain input Q of 4 or less, chain conversion of 13%. Once the
       p-well islands and wiring were counted the chain's input Q was near 10, which the
       shunt-coil L-section could not carry (R16).
     - doc/stages.rst; harvest at every corner; doc/notes/chain_input_q.md
   * - R11
     - The RF runs and the mismatch runs together take 70 to 130 CPU minutes.
     - medium
     - 8 us RF runs, a few pF at VOUT, the PCE optimum found on the model.
     - CI wall time in the README, on 8 and 2 cores
   * - R12
     - The drawn chain has no configuration of kind analog, so DRC, LVS and the extracted run
       could go unchecked.
     - none
     - The drawn chain gets its own analog configuration.
     - pending until the chain is drawn
   * - R13
     - A sink step can drop VOUT within microseconds from 1.00 to about 0.74 V, between the
       detector's 0.9 V floor and the 0.6 V guard, where weak pull-downs at slow and cold may
       leave PG high, so the record reads one code high.
     - medium
     - PG must be low at every VOUT below the falling threshold. The pgdet bench steps VOUT
       from 1.0 V to 0.85, 0.75 and 0.65 V and requires PG and PGV low after each. The
       sequencer bench will derive the expected code from VOUT.
     - pg_low_after_step at every corner, both VDDT ends and 20 samples; seq_bench (pending)
   * - R14
     - The headline VOUT and S11 rows judge the schematic, though the specification asks for
       them after extraction.
     - high
     - The drawn chain gets a configuration of kind analog that runs harvest on the
       extracted chain at every corner against the same limits. Until then the rows stay
       listed as open.
     - pending until the chain is drawn
   * - R16
     - With the coil in shunt at RFC, the coil must resonate the chain's whole input
       capacitance as well as transform its resistance. With about 11 fF of p-well island and
       bottom plate on each stage the chain's input Q is near 10, only about 0.3 of the power
       reaches the chain, and harvest ends at 0.93 V at tt with almost nothing at ss_cold.
     - high
     - The L-section is turned round: the off-core coil runs in series from RFIN to RFC, and
       the on-core MIM sits in shunt at RFC. The chain's capacitance is then part of the shunt
       arm, so wider devices lower the drop without costing match loss, until the chain alone
       fills the arm. RFC's DC level now follows RFIN through the coil, which sets nothing in
       the chain because every stage couples through a MIM.
     - ``make stages`` (doc/stages.rst); harvest at every corner; s11
   * - R15
     - In the field VDDT is unpowered, so PG cannot rise and the power island is never told.
     - high
     - PG_V is buffered into the macro pin PGV in the VOUT domain (pg_buffer), loaded with
       50 fF in every bench. The field bench runs harvest with VDDT and IREF at 0 V.
     - field_pgv and field_vout at tt; harvest runs the same circuit at every corner
   * - R17
     - The specification states every figure from 0 to 70 C. The two-diode clamp leaks
       3.69 uA at 1.2 V at tt and 70 C, and a plain diode stack cannot span 1.95 V at ss and
       0 C and 400 nA at tt and 70 C. A diode-string trigger drifts like the stack, an nA
       comparator is microseconds late on an abrupt +5 dBm turn-on, and a switched footer
       cycles.
     - high
     - The clamp becomes a shunt regulator (R24). The lock holds idle_current at tt and 0, 25
       and 70 C.
     - idle_current at tt 0, 25 and 70 C, listed on signoff/pending until the regulator is
       built
   * - R18
     - Magic's extraction gives a p-well island in deep n-well only a linear overlap
       capacitor, about 30 fF light at RFC in all, and hides the stage 4 island's forward
       bias into the deep n-well at +5 dBm.
     - high
     - Every island junction and the deep n-well's junction stay in the extracted runs as
       the kit's pw2dn and ps2dn diodes, sized from the drawing, one level above the drawn
       chain so that LVS still matches.
     - pending (chain_layout, chain_extracted). The drawn chain with these diodes passes DRC and
       LVS, but on it the macro misses the headline at ss_cold with the re-tuned match
       (doc/notes/drawn_chain_ss_cold.md), so it is not in the released design yet.
   * - R19
     - harvest's pg_ok accepted any PG edge after the first 200 carrier cycles, so a
       start-up latch at 0.1 us would pass.
     - medium
     - harvest writes a 1 ns table of its rise with the tap and VREF. At PG's first rise (PGV's
       in the field) the tap must be within 8 mV of VREF, the comparator's offset budget at
       the tap, read before the hysteresis switch moves the tap, and PG must then stay high
       for 150 ns or more.
     - main_tt, main_corners, field_pgv; tests/test_rf.py (an early latch gives pg_ok = 0)
   * - R20
     - Nine whole-macro RF runs of about 12 CPU minutes each were most of CI's time, before the
       0 and 70 C rows were added.
     - medium
     - As R23.
     - as R23
   * - R21
     - VOUT carries about 25 mV peak to peak at the carrier, against the 4 mV that the
       output MIM was sized for, because the p-well islands couple the carrier into the deep
       n-well at VOUT.
     - low
     - harvest prints the ripple (vout_ripple_mv), doc/notes/output_ripple.md explains it, and
       the README states it.
     - vout_ripple_mv of harvest at every corner
   * - R22
     - The clamp, not the chain, sets the headline VOUT. The chain alone settles at 2.16 to
       2.50 V at -10 dBm, passes the 1.98 V rating there, and needs about -11.8 dBm at tt and
       -11.2 dBm at ss_cold for 1.0 V into 5 uA, so the headline's real margin is about
       1.2 dB of input power.
     - high
     - The regulating clamp of R24 holds VOUT at every input power up to +5 dBm, and harvest
       prints its current beside VOUT. The headline's margin is stated in input power, from a
       make target.
     - vout_headline with harvest's iclamp_ua at every corner; margin_record (pending)
   * - R23
     - CI ran past its 2-hour limit. One 8 us harvest run used 28 CPU minutes, and CI held
       eleven whole-macro RF runs.
     - high
     - Every RF bench runs 2 us from near its settled state. harvest and field run a rise from
       0.90 V at 32 points a carrier cycle that stops 200 ns after power-good has risen, then a
       settled run of 2 us at 48 points from the settled state that make rf-states records per corner, since 32 and 40 points moved S11 by more
       than 0.2 dB at some corner. overdrive, pce and sensitivity store 32 points. The steps
       and starts come from a recorded comparison with the 8 us runs. .ci/run prints its CPU
       time and each bench's share.
     - the CPU line and table of .ci/run (README); doc/rf_runs.rst
   * - R24
     - A switched stack cycles at ff_hot, where the stack alone pulls VOUT to 1.197 V, and a
       release below 1.2 V leaves the path latched on at idle.
     - high
     - The clamp regulates: an error amplifier compares a resistor-ratio tap of VOUT with VREF
       and drives a device in series with the diode stack, off below the set point, with its
       phase margin as a locked row. A 2 pF capacitor from VOUT lifts the series device's gate on
       an abrupt rise, a boost feeds the amplifier's tail in proportion to the rise, and with
       VREF at 0 V the series device is fully on (doc/clamp.rst).
     - clamp_phase_margin, idle_current at tt 0, 25 and 70 C, clamp_idle, vout_overdrive,
       turnon_peak, turnon_ringing and fallback_vout
   * - R25
     - The divider's tap lags VOUT, so power-good might not rise within a 2 us run. By the
       kit's models the tap sees about 145 fF (80 fF of the strings' own substrate capacitance
       and 55 to 80 fF of the pair's gate in weak inversion), not 0.5 pF, so the lag is about
       1.3 us, and the comparator then took 1.4 to 2.1 us at ss_cold to decide on 18 mV of
       overdrive.
     - high
     - MIM capacitors across the divider's three segments, each matched to its resistance
       with the strings, gate, wire and plate loads counted (3.43 pF, 225 fF and 150 fF), so
       the tap is within 6 % of a VOUT step 50 ns after it in both hysteresis states. The
       comparator's tail runs on six bias units and its second stage is lighter and latched,
       so it decides in 0.81 us or less at every corner, slow and cold included, for 28 nA
       more at 1.2 V (doc/notes/pg_decision_time.md).
     - pg_decision and pg_tap_tracking (project rows, every corner, 20 samples, both VDDT
       ends); main_tt, main_corners (harvest's rise)
   * - R26
     - At ss_cold the two-diode clamp carries about 2 uA at -10 dBm, so VOUT settles with a
       tail of about 2 us and a 2 us run from 0.90 V gives no VOUT.
     - high
     - harvest's settled run starts near its settled state, and the 0.90 V start is kept only
       for the rise (doc/notes/harvest_short_run_tail.md). With the regulating clamp the
       approach is slower still, so VOUT and the clamp's GATE start from the per-corner values
       of benches/rf_states.inc (doc/notes/regulated_vout_settling.md).
     - doc/rf_runs.rst at ss_cold
   * - R27
     - The slowest abrupt turn-on lies between the benched powers, where the unloaded chain
       settles just above the clamp's set point.
     - medium
     - The turnon_weak bench runs that power, from 0 V and from 1.2 V.
     - turnon_weak, outside CI for its cost (pending, with its recorded figures)
   * - R28
     - The 100 CPU-minute budget did not add up with 2 us runs at 48 points a cycle.
     - medium
     - 32 points a cycle wherever the comparison holds, and runs of one block run that block
       with its driver and load alone. Every bench's CPU share is kept in a table.
     - the CPU line and table of .ci/run (README)
   * - R29
     - Below the comparator's working range PG_V is undefined, and the buffer's regular-Vt
       devices cannot move PGV within tens of microseconds below about 0.5 V at ss_cold. After
       steps to 0.5 and 0.3 V, PGV held 0.44 to 0.58 V, and margin runs that lost VOUT ended
       with PGV high.
     - high
     - A low-VOUT guard (pg_guard) senses VOUT against a regular-Vt pfet through 20 Mohm, pulls
       PG_V and PGV low below about 0.6 to 0.75 V, and takes PGV low through an lvt path as
       soon as PG_V falls. The comparator's output stage was made faster on a fall. On a fall
       of 0.25 V/us PGV is under a tenth of VOUT from 0.677 V down, at most 1.09 us after VOUT
       passes 0.95 V (pglow at each corner and VDDT). A faster fall can leave PGV high further
       down.
     - pg_low_vout at every corner, both VDDT ends and 20 samples; pglow outside CI
   * - R30
     - A drop of VOUT from 1.98 V to 1.0 V in 1 us, which ends above the falling threshold,
       took PG and PGV low for 10 to 20 us, because the tap overshot under VREF.
     - medium
     - An nfet diode in the comparator holds its internal node under the pair's common source
       while PG_V is high, so the pair's gate keeps loading the tap and the tap now lags the
       drop instead of overshooting (doc/notes/pg_fast_drop.md).
     - pglow outside CI
   * - R31
     - Rises from 0 V in 1 to 30 us asserted PG from 0.60 V (pgstart on commit 81a2b56): the
       comparator ran unbiased, then its tail's start-up step lifted the tap.
     - high
     - pg_guard holds PG_V, PGV and the tap low until the running bias fills a store.
     - pg_start_fast
