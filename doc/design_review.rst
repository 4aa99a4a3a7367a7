Design review
=============

The plan was reviewed before design work by readers who had only the specification, the plan
and the locked limits. Each finding below was worked by hand from the kit's model cards, and
the plan was changed where it held. A second reading of the plan added R13 to R15, and
the stage study added R16, which changed the L-section. The last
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
     - field_pgv and field_vout at every corner
