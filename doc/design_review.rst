Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand, and a
second reading of the plan and the specification added the cases S1 to S5. Each finding below has
the case that fails, its severity, the fix taken into the plan and the test or run that covers
it. The last column says plainly whether that test or run exists yet. Figures in the failing cases
come from that reading and its arithmetic, not from simulation. Simulated figures are in the README,
which names their runs.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The strobe path is slower than the DQ path, so with a static preamble alone a DQ that leads
       its strobe needs a negative delay code and bit 0 has no strobe edge.
     - Blocks prbs_errors and training
     - One toggling tCK after the static preamble gives two edges before bit 0. Each DQ has a slip
       j of 0 to 2 edges, applied in the deser as the skip count s = 2 - j. The delay code centres
       the strobe modulo one UI.
     - The blocks bench prints the strobe-to-data lag at each corner. The lane finds the slip and
       code by a short scan and runs at every corner. Model training with -0.5, 0 and +0.5 UI of
       skew.
     - Lag and lane: yes. Model training: no, the model is not built yet.
   * - R2
     - The deser's counter was released by open delayed by a fixed 2 ns, which loses the first edges
       at short codes or cuts the last at long ones.
     - Blocks prbs_errors at every corner
     - strobe_dly passes open through a copy of its taps at the same coarse code, with 0.5 tCK more
       on the fall, as open_d. The deser counts only while open_d is high.
     - ``make r2``: strobe_dly with deser at ss and ff, one burst and two at the minimum gap, codes
       0 and 127, every bit checked.
     - See the results table in the README.
   * - R3
     - The deser word was whole for only about 0.4 ns and nothing timed the gear against it.
     - Fails in silicon with no row seeing it
     - Sixteen hold latches, one per bit, so d[7:0] holds for about 4 ns after each wclk rise.
     - The deser bench prints setup and hold of d[7:0] to wclk. The flow's input delays are not
       built yet.
     - Deser bench: yes. Flow: no.
   * - R4
     - The CTLE-code stage scans 256 settings with about 6 word clocks of checker latency each and
       overruns its time-out.
     - Blocks training_time
     - Pipelined scans with tagged results, stages budgeted at 200, 600 and 600 word clocks.
     - The logic bench and the model print word clocks per stage.
     - No, the logic is not built yet.
   * - R5
     - The postamble holds the strobe low for about 1.1 ns, so an armed gate reopens into the idle,
       and on the 25 dB route the gate never closes.
     - Blocks gate_timeout
     - The gate opens only on a driven-low period that began after it was armed and closed, and a
       clr input closes it and clears its count.
     - ``make r5``: dqs_gate through the 6 and 25 dB routes with arm high across a postamble, then
       a burst with no preamble. The logic's missing-preamble case.
     - Gate bench: see the README. Logic case: no.
   * - R6
     - A delay code changed during a burst catches a strobe edge between taps and a runt moves the
       deser's count.
     - Degrades the trained centre
     - Codes change only while the gate is closed, and the first burst after a CTLE code change is
       discarded.
     - ``make r6``: strobe_dly switching between codes 63 and 64 during a burst, edges counted in
       and out. An assertion in the model.
     - Bench: yes. Model assertion: no.
   * - R7
     - The lane runs with codes trained on the model, whose timing error had no budget.
     - Can block prbs_errors at ss
     - The model's strobe insertion and DQ delay come from a whole DQS chain, the CTLE is fitted on
       phase too, and the row sample_offset holds the trained instant within 60 ps of the eye's
       centre.
     - The row sample_offset at every corner, and a planted 10 % error in the model's delay table.
     - No, the model is not built yet. The lane prints the scanned code's offset as
       scan_sample_offset_ps.
   * - R8
     - The DQS route has no equaliser, so the first strobe edges after the static preamble are
       early or late.
     - Takes timing margin on bits 0 and 1
     - The toggling preamble tCK absorbs the first edge, and dqs_rx has fixed peaking.
     - The lane prints errors and the eye height by bit position at every corner.
     - Yes.
   * - R9
     - A fixed Vref leaves the eye's centre up to 46 mV off the threshold.
     - Degrades eye height
     - The eye budget carries 50 mV until Vref training.
     - The lane prints the eye centre's offset from the threshold at every corner.
     - Yes.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - The gear's phase is reset by open_d, which can fall before the burst's second wclk has
       crossed the clock tree at ss, so the second half of the word is taken as a first half.
     - Loses words in silicon with every row passing
     - The gear takes its phase from which half the deser shows, not from open_d. The rule is in
       the logic's description in the README.
     - A logic bench case with the second wclk after open_d falls.
     - No, the logic is not built yet.
   * - S2
     - A clr of one 125 MHz clock, raised one word clock after arm falls, covers the next burst's
       preamble at the 8 tCK minimum gap.
     - Loses the second of two close bursts
     - clr is a short pulse ending at least 4 tCK before the next static preamble, and bursts that
       are not seamless are at least 14 tCK apart (data end to data start) until the logic sets
       clr sooner. The lane and gate benches use 14 tCK.
     - The logic bench at the minimum gap.
     - No, the logic is not built yet.
   * - S3
     - After seamless bursts the gate has no correct closing edge, so it stays open into the idle.
     - False words from noise edges
     - After the ninth falling edge the gate tests arm again only on every eighth further falling
       edge (17th, 25th and so on) and closes there if arm is low.
     - The dqs_gate bench with a seamless pair (36 edges).
     - See the README.
   * - S4
     - The sixteen FIFOs can show one burst's words in different clocks.
     - Mixes bursts in silicon
     - All sixteen FIFOs are read together, only when none is empty.
     - A logic bench case with wclk pulses on both sides of the read clock edge.
     - No, the logic is not built yet.
   * - S5
     - The slip has two definitions that agree only at 1, so a DQ with j = 0 would start two bits
       early.
     - Blocks prbs_errors on skewed DQs
     - The deser's input is the skip count s = 2 - j, named so in the ports' description, the
       bench and the lane.
     - The deser bench at s = 0, 1 and 2, every bit checked.
     - Yes.
