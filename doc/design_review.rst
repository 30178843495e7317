Design review
=============

The plan was reviewed before design work by working concrete cases through it by reading and
arithmetic, and a second reading of the plan and the specification added the cases S1 to S5. The
first lane was then reviewed by reading its netlists and benches and by short runs (L1 to L12), and
the plan's changes once more by reading and arithmetic (C1 to C5). The trained lane was reviewed in
the same way (T1 to T13), and the plan changed after it once more (P1 to P5). Each finding below has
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
     - Yes. Training in the model at every corner, with DQ 0 to 4 at -0.5 UI, 5 to 10 at 0 and 11
       to 15 at +0.5 UI, bits 0 and 15 checked (blocks bench).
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
     - The deser bench prints setup and hold of d[7:0] and half to wclk. The flow's input delays
       are not built yet.
     - Deser bench: yes, at least 4177 ps of hold. Flow: no.
   * - R4
     - The CTLE-code stage scans 256 settings with about 6 word clocks of checker latency each and
       overruns its time-out.
     - Blocks training_time
     - Pipelined scans with tagged results, reads placed to the tCK 22 tCK apart, each stage's
       time-out 1.25 times its computed length, stages budgeted at 200, 748 and 704 word clocks.
     - The logic bench's case R4 and the model print word clocks per stage.
     - Yes. The case R4 fails: the CTLE and deskew stages take 758 and 714 word clocks, over the
       plan's 748 and 704, and under their time-outs (see the design failures).
   * - R5
     - The postamble holds the strobe low for about 1.1 ns, so an armed gate reopens into the idle,
       and on the 25 dB route the gate never closes.
     - Blocks gate_timeout
     - The gate opens only on a driven-low period that began after it was armed and closed, and a
       clr input closes it and clears its count.
     - ``make r5``: dqs_gate through the 6 and 25 dB routes with arm high across a postamble, then
       a burst with no preamble. The logic's missing-preamble case.
     - Yes. The logic's missing-preamble case ends in the gate stage's time-out. ``make r5`` at ff
       shows the gate opening on a burst with no preamble, which stays open (see the design
       failures).
   * - R6
     - A delay code changed during a burst catches a strobe edge between taps and a runt moves the
       deser's count.
     - Degrades the trained centre
     - Codes change only while the gate is closed, and the first burst after a CTLE code change is
       discarded.
     - ``make r6``: strobe_dly switching between codes 63 and 64 during a burst, edges counted in
       and out. An assertion in the model.
     - Yes. The model stops on a delay code moved inside a burst.
   * - R7
     - The lane runs with codes trained on the model, whose timing error had no budget.
     - Can block prbs_errors at ss
     - The model's strobe insertion and DQ delay come from a whole DQS chain, the CTLE is fitted on
       phase too, and the row sample_offset holds the trained instant within 60 ps of the eye's
       centre.
     - The row sample_offset at every corner, and a planted 10 % error in the model's delay table.
     - The row sample_offset: yes. The planted 10 % error comes with the faults, later.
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
     - The gear takes its phase from the deser's half, not from open_d.
     - A logic bench case with the second wclk after open_d falls.
     - Yes.
   * - S2
     - A clr of one 125 MHz clock, raised one word clock after arm falls, covers the next burst's
       preamble at the 8 tCK minimum gap.
     - Loses the second of two close bursts
     - Bursts that are not seamless are at least 14 tCK apart (data end to data start), and since
       C1 the gate clears its own count, so clr is raised only at reset, at a stage start and at a
       time-out.
     - The logic bench at the minimum gap, with no clr between bursts.
     - Yes.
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
     - Yes.
   * - S5
     - The slip has two definitions that agree only at 1, so a DQ with j = 0 would start two bits
       early.
     - Blocks prbs_errors on skewed DQs
     - The deser's input is the skip count s = 2 - j, named so in the ports' description, the
       bench and the lane.
     - The deser bench at s = 0, 1 and 2, every bit checked.
     - Yes.

Findings of the review of the first lane
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - The far-end driver's 3.9 um predriver cannot turn the W=400 pull-down over at 1 GHz at ss, so
       the toggling preamble's edges never reach the pad. Its bench timed edges on a 2 ns pulse.
     - Blocks prbs_errors and the eye rows at ss
     - Three staggered poly legs whose gates move in 40 to 61 ps.
     - The channel bench drives a lone 500 ps pulse into the 6 dB route at every corner; the
       project's rows driver_pulse_swing (at least 90 %) and driver_pulse_width (within 50 ps).
     - Yes.
   * - L2
     - The strobe lags its data by 1.91, 2.44 and 1.43 UI at code 0, most of it in about 13 gates of
       strobe_dly's code 0 path, so a DQ ahead of its strobe at ss needs a slip of 3.
     - Blocks training_skew and prbs_errors at ss
     - A code 0 path of a few gates, so the lag at code 0 is at most 1.5 UI at every corner.
     - The strobe chain bench in the blocks bench prints the lag at each corner, and at tt its shift
       for VDD +-5 % and for 25 to 105 C. Model training with bits 0.5 UI ahead and behind.
     - Yes. strobe_dly is a NAND turn-back line behind one input inverter, so code 0 passes four
       gates and the split (318, 419 and 242 ps at tt, ss and ff). The lag at code 0 is 0.95, 1.24
       and 0.73 UI at tt, ss and ff (blocks bench in CI), and at most 1.30 UI at the crossed
       corners (strobe chain bench, outside CI). At tt it moves by -38 and +52 ps for VDD +5 % and
       -5 %, and by +14 ps from 25 to 105 C (blocks bench in CI). At every corner the model trains
       all 16 bits over 1 UI of skew, with R1 clean, and C5 clean at ss.
   * - L3
     - A resistive level shift puts 6 kohm from VDD on each CTLE input, so sixteen CTLEs draw
       2.4 mA from one Vref pin and move it by 120 mV.
     - Fails in silicon while every row passes
     - PMOS source followers feed the pair, so each pin sees only a gate.
     - The CTLE bench prints ctle_pin_ua at every corner. The lane hangs fifteen more CTLE inputs on
       Vref and prints vref_shift_mv.
     - Yes.
   * - L4
     - dqs_rx trims duty cycle with unequal loads, a standing offset against the first high after
       the preamble.
     - Erodes strobe margin
     - Symmetric halves, duty cycle by design.
     - The dqs_rx bench prints duty-cycle distortion, edge shift and the edges that reach the gate
       at every corner.
     - Yes.
   * - L5
     - The slicer's pair drains are not precharged, and the two slicers kick back into each other.
     - Erodes the eye
     - Both pair drains and the latch nodes are precharged on the clock, an NMOS drain equaliser
       on a local inverse of the clock conducts from the start of the recovery, cross-coupled 4 um
       dummies neutralise the drains' coupling, and a faster latch keeps 5 mV decisions within
       250 ps at ss.
     - The slicer bench's kickback run: both slicers decide +-5 mV (held, alternating, in pairs)
       from the CTLE's load resistor and output capacitor at 1.2 and 1.5 V. Wrong or late cycles
       count in slicer_missing_edges, and the kickback is printed at the clock edge and at its
       peak.
     - Yes. 0 cycles at tt, ss and ff; kickback at the clock edge 0.15, 0.26 and 0.35 mV at tt,
       ss and ff (slicer bench, schematic).
   * - L6
     - The strobe delay bench simulated 24 of the 128 codes and interpolated the rest.
     - A met row that was not measured
     - Every code simulated at each corner.
     - The strobe delay bench in the blocks bench.
     - Yes.
   * - L7
     - The slicer deck printed 1000 ps when it found no output edge.
     - A failed measure reported as a figure
     - A missing edge is never a number. It is counted and fails a row, and its clock-to-output is
       left out.
     - The slicer bench and the row slicer_edges.
     - Yes.
   * - L8
     - The code table was taken with no deser load on ck and ckb, the lane's open wire carried one
       branch of eight, and stimulus and thresholds were those of 1.8 V at every corner.
     - Code table and gate timing off their silicon values
     - Every bench loads its block with the next stage and runs from the corner's supplies.
     - The block benches, the lane, and the lane tests that refuse a clock whose rails differ from
       the corner's vdd.
     - Yes. The strobe delay's sweep loads ck and ckb with the two slicers, the deser's phase
       pass gates and buffers and its two skip flops, and wire.
   * - L9
     - The eye at tt was 147 mV and 0.49 UI, mostly from L1, with the CTLE code picked from its
       peaking.
     - Blocks eye_width at ss
     - Mend L1, and let training pick the CTLE code on the eye.
     - The lane at every corner on trained codes.
     - Yes.
   * - L10
     - The lane's bit-to-edge mapping was untested, the energy test took its window from the code
       under test, one test could not fail and one bar sat at its own result.
     - Measurement errors pass CI
     - Known-answer tests, each with a case that must fail, and the window typed in.
     - tests/test_lane_io.py, tests/test_channel.py, tests/test_eye.py.
     - Yes.
   * - L11
     - The CTLE's codes did not follow the target, and the fit figure took a free gain.
     - Training finds a lumpy optimum, ctle_gain has little margin
     - Peaking within 1 dB of the target's at every code at tt, rising with the code, judged with no
       free gain.
     - The CTLE bench prints peaking against target per code at every corner.
     - Yes.
   * - L12
     - The project's runner started ngspice without the kit's start-up settings, so make targets
       and the sign-off simulated the models differently.
     - The README's main command and its results disagree
     - Every run writes the kit's start-up file and points ngspice at it.
     - tests/test_spice.py. ``make lane`` at tt against the sign-off's lane at tt.
     - Yes.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - C1
     - A clr pulse per burst does not fit the 14 tCK gap at every phase of the arm grid.
     - Loses every later burst at some read latencies
     - The gate clears its own count when it closes, and clr is raised only at reset, at each
       stage start and at a time-out.
     - The logic bench with bursts at the minimum gap at every arm step of one word clock. The
       dqs_gate bench with two bursts at the minimum gap and no clr between them.
     - Yes. The lane also runs its eight bursts with clr high only at reset.
   * - C2
     - A word that reaches one byte's FIFOs and not the other's pairs burst n with burst n+1 from
       then on.
     - Fails every later word of a byte
     - All sixteen FIFOs are emptied at each stage start and at a time-out, and an overflow is
       flagged.
     - The logic bench case where one byte misses a burst, then training and a clean check.
     - Yes.
   * - C3
     - The CTLE and deskew stages are scans of fixed length, so a closed DQ route ends training
       with no eye and no time-out.
     - The 25 dB route is not reported
     - A stage that finds no eye on some bit or byte ends as a time-out with the stage reported.
     - The logic bench's 25 dB cases, the DQ alone and every line.
     - Yes.
   * - C4
     - The unmatched insertion drifts after training, against 130 ps per side and no row.
     - Fails in silicon as it warms
     - The deskew stage can be started alone from a register to re-centre.
     - The blocks bench prints the lag's shift, and the logic bench runs a re-centre.
     - Yes.
   * - C5
     - A strobe at the late end of its byte leaves a bit 1 UI ahead, which needs slip 2 at code 0.
     - Margin of zero at ss
     - The model trains that case too and prints it.
     - The blocks bench at ss with every bit 0 to 1 UI ahead of its strobe.
     - Yes.

Findings of the review of the trained lane
------------------------------------------

The trained lane was reviewed by reading its netlists, logic and model, by one operating-point run
of the CTLE at tt and ss, and by a clean-clone run of CI (T1 to T13). The plan's changes after it
were read once more with the trained lane's figures (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - T1
     - The lane bench took its block runs from the blocks bench's run folder, keyed by a digest of
       some sources, so a figure of one bench was made by the other and any input that the key
       left out was shared unseen.
     - A sign-off figure not made by its own bench
     - The sharing is removed. Each bench simulates every run it needs in its own folder and
       caches nothing. The lane bench runs only the block runs that the model's fit takes, the
       strobe delay sweep holds the strobe path alone (the open path runs at the 16 coarse codes
       that alone set it), the strobe chain ends at the deser's clock inputs, and the lone route
       pulse stops after its main lobe.
     - `signoff sim` of the lane bench alone at ss prints every lane figure. Every bench prints its own
       CPU seconds (cpu_s).
     - Yes. The lane bench alone at ss: 0 errors in 128 bits, 234 mV, 0.76 UI, 2,943 CPU s. Still
       missed: CI took 297 CPU minutes and 60 minutes on 8 cores (README, open items).
   * - T2
     - The logic has no read-command input, so after training a controller's read arms no gate.
     - The IP cannot return user data
     - A read port after the read-data signals of DFI (`rtl/dolmen_port.sv`). dfi_rddata_en carries
       one bit for each even tCK phase, the gates arm from the trained latency and the phase, and
       dfi_rddata with dfi_rddata_valid comes back within tphy_rdlat, the trained latency plus one
       word clock, readable at TPHY_RDLAT.
     - The logic bench's port_reads case reads after training through the port, gapped and seamless,
       at each of the four even phases, and checks every word and the latency.
     - Yes. port_reads passes on the tt, ss and ff parameters; tphy_rdlat is 10 word clocks on
       each, with latencies of 8 to 9 seen (logic bench in CI, model).
   * - T3
     - Two seamless reads keep open_d high, and the deser's thermometer fills after burst 1, so
       burst 2 is never captured.
     - Reads use at most 36 % of the bus
     - The hand-written deser counts with an eight-latch Johnson ring of 16 states, held in state 0
       while open_d is low and released after the skip's edges, so the count wraps through seamless
       bursts. The model's deser counts the same way and asserts on an edge it leaves uncounted. The
       gear takes a group's place from half, and the arms run on through a seamless run.
     - The deser bench (a burst alone, one at the minimum gap and four seamless bursts, at codes 0
       and 127 and skips 0 to 2) at every corner. The lane's eight bursts go as four seamless pairs.
       The logic bench's stream64 case (64 seamless reads at each even phase, no overflow).
     - Yes. 0 bits wrong and 12 word clocks a run at tt, ss and ff, wclk 3,889 to 4,100 ps apart in
       the seamless bursts (deser bench, schematic). stream64 passes on the three parameter sets.
   * - T4
     - The deser holds 848 generated devices and with strobe_dly sets the lane's CPU time.
     - Blocks are hand-written; CI time
     - A hand-written deser of 356 devices, and its generator removed.
     - The deser bench prints deser_devices at every corner; the lane prints its CPU s per bit.
     - Yes for the count. The lane's CPU per bit is in the README's results.
   * - T5
     - Several model parameters are typed in, and the gate's timer is the mean latency from pre to
       open.
     - Rows judged on a model that cannot show a known circuit failure
     - Every parameter from its bench at the corner: pre's threshold and the hysteresis from a
       sweep of dqs_rx's input, the gate's timer from the sweep of the shortest opening low and its
       opening latency from the pre-to-open delay, the slicer's offset and aperture from a ramp and
       a step sweep, and wclk's width and the deser's delays from the deser bench. The fit stops
       with the figure's name and bench when one is missing.
     - `tests/test_model_fit.py` and `tests/test_model_figures.py`; the logic bench on the tt, ss
       and ff parameters.
     - Yes. The parameter files are written by `make params` from the blocks bench at each corner.
   * - T6
     - Several model assertions cannot fire.
     - Assertions that give false assurance
     - Fatal checks on an input beyond the CTLE's fitted span, a gate opening unarmed (judged at
       the decision, where the circuit latches arm), a close with arm low inside an unbroken strobe,
       an uncounted deser edge, a decision that settles after the deser takes it, and a code change
       while the gate is open, open_d is high or arm was already high. The checks that could not
       fire are removed.
     - `tests/test_model_assertions.py`, one case that fires each check and clean cases beside
       them (a late disarm, a lost edge on a closed route, a code change on the arm edge).
     - Yes.
   * - T7
     - logic.failures counts every failed case, and R4's miss keeps the row pending, so a new
       failure moves the count unseen.
     - Every logic fix can regress unseen
     - R4 met with seamless pairs, and every case that still fails listed by name with its reason,
       so logic.failures counts only new failures.
     - The logic bench on the three parameter sets.
     - Yes. The CTLE and deskew stages stay within 748 and 704 word clocks on each parameter set (logic bench; the README gives the figures).
   * - T8
     - The gate's timer fires about 0.35 ns after pre rises at ff, while pre flags each data low
       for 0.43 to 0.47 ns, so the gate opens mid-burst on a read with no preamble.
     - Blocks gate_timeout at ff in silicon
     - A timer of about 10 kohm and 100 fF that falls from the supply while pre is high, run only
       while the gate is ready, an lvt detector, and a NOR latch that drives the strobe gate and
       the open wire directly, with the counter's resets and the ready logic off the opening path.
     - The dqs_gate bench sweeps a lone low of pre (0.4 to 1.8 ns by 0.1 ns, then by 20 ps) and
       fails under 0.7 tCK, at every corner and the crossed ones. `make r5` at tt and ff.
     - Yes. The shortest opening low is 0.81 tCK at ff and 0.86 to 1.32 tCK at the other corners;
       the burst with no preamble keeps the gate shut at tt and ff.
   * - T9
     - ck and ckb leave strobe_dly through unlike branches, 15.5 to 23.0 ps apart over the codes.
     - Eats the duty-cycle share of the timing budget
     - Half of the fine load moved to an inverter after the line, so every edge meets one loaded
       rise and one loaded fall, and a fixed-slope inverter ahead of the split. The sweep drives
       the strobe wire through a copy of the gate's output stage and loads ck and ckb with the new
       deser's clock inputs.
     - The strobe_dly sweep prints the worst skew over the 128 codes (strobe_dly_dcd_ps) at every
       corner.
     - Yes. 7.5, 11.1 and 8.9 ps at tt, ss and ff, 12.1 ps at ss_cold and 11.4 ps at ff_hot
       (strobe_dly bench, schematic). At ss_rclow and ff_rchigh codes 0 to 7 matched ss and ff to
       0.0 ps and the other codes were not run. Still missed: ck's own duty cycle is 17.3 ps at
       ss_cold, and the split adds 45 to 100 ps at code 0.
   * - T10
     - The CTLE's degeneration switches are standard-Vt NMOS whose on-resistance moves with the
       data and the corner, and the output pole near 0.76 GHz makes code 0 peak below 0 dB at ss
       and two crossed corners.
     - Uneven codes, an eye asymmetric about Vref
     - Parallel degeneration legs, each a poly resistor with an lvt switch that closes onto sn,
       which follows Vref, 20 fF output capacitors, banks behind the mid-band resistor, and the
       code map refitted. The switches are 2 to 4 % of their legs. Still missed: their
       on-resistance moves 2.4 times over the corners (plan 20 %), the curve error up to 2 GHz at
       tt is 2.04 dB (plan 1 dB), and the extracted output pole at ss is 0.98 GHz.
     - The CTLE bench at every corner and the crossed ones prints the output pole, the peaking per
       code and, on the schematic, each switch's on-resistance and its spread over the swing,
       with one slicer evaluating on each output.
     - Yes. Code 0 peaks at +0.22 dB or more at all seven corners on the schematic and +0.23 dB at
       ss extracted; the spread over the swing is at most 17.6 % (ss_cold).
   * - T11
     - The slicer's pair drains end each decision near 0 V and its equaliser conducts late, so the
       recovery kicks into the other slicer's decision.
     - Erodes the eye
     - Precharge of both pair drains, an NMOS drain equaliser that conducts early in the
       recovery, and neutralising dummies (see L5).
     - The slicer bench's kickback run (L5).
     - Yes, at tt, ss and ff.
   * - T12
     - Every write to the control register rewrites term_code, pd and force_codes.
     - Training started by software fails
     - The start bits moved to their own COMMAND register (train, re-centre, check), each clearing
       itself and honoured only when idle; CTRL keeps force, pd and the termination code.
     - The logic bench's start_bit case starts training with a write of the start bit alone and
       checks the termination code after it.
     - Yes, on the three parameter sets.
   * - T13
     - The lane's eye centre sits 37.6, 29.5 and 52.1 mV above the slicer threshold at tt, ss and
       ff, over the 50 mV that R9 allows at ff.
     - Halves the smaller margin
     - Vref training, which comes first after the specification is built. Until then the budget
       carries it.
     - The lane prints the centre's offset at every corner (eye_centre_offset_mv).
     - Yes. With the repaired CTLE it is 43.8, 45.1 and 29.7 mV at tt, ss and ff (lane bench in
       CI), within the 50 mV.
   * - P1
     - dfi_rddata_en marks only the word clock, while arm must lead the burst within a window
       narrower than one.
     - User reads lost with no flag
     - The port carries the burst's tCK phase, one enable bit for each even phase. Reads at tCK 4
       and 6 take the half-word-clock arm step, and arms of tCK 2 and 6 reads last 1.5 word clocks.
     - The logic bench reads through the port at each of the four even phases.
     - Yes, port_reads on the three parameter sets.
   * - P2
     - A word leaves the FIFOs two or three word clocks after the latest wclk, and a lost
       preamble pairs later bursts wrongly with valid high.
     - Wrong data returned as valid
     - tphy_rdlat is the trained latency plus one word clock. Bursts in flight are counted, a byte
       whose gate did not open or a burst past its bound is flagged in STATUS, valid is withheld, and
       all sixteen FIFOs are emptied once no read is in flight.
     - The logic bench with one byte's preamble lost during user reads (lost_preamble) and with the
       latest wclk moved across the clock edge after training (clock_edge).
     - Yes. lost_preamble withholds the 8 reads concerned with no wrong word marked valid, and
       clock_edge stays within tphy_rdlat, on the three parameter sets.
   * - P3
     - A stage start cancels reads in flight and empties the FIFOs while the last stage drains.
     - False time-out; lost user reads
     - A stage or re-centre starts only when no read is in flight and the last word is out, and
       stages never overlap. A time-out cancels every read in flight and empties the FIFOs again
       after 3 quiet word clocks.
     - The logic bench's recentre_in_stream, read_in_training and C2 cases.
     - Yes, on the three parameter sets.
   * - P4
     - Under R6 each CTLE burst needs its own gate opening, so the stage cannot fit its 748 word
       clocks.
     - R4 stays failed
     - Each code's discarded burst goes with its first tap's burst as a seamless pair, each deskew
       code's two bursts likewise, and codes change on the edge that raises arm.
     - The logic bench's R4 case at the three parameter sets.
     - Yes. The CTLE and deskew stages stay within their budgets on each parameter set (logic bench; the README gives the figures).
   * - P5
     - pre leads the first toggling rise by only 1.69 ns at ss, so a longer timer with the logic
       after it unchanged opens the gate after edge -2.
     - DQs at slip 2 lose bit 0 at ss
     - pre squared by a plain inverter with half a bias unit of hysteresis and driven by a stronger
       NOR (0.34 ns at ss), and the logic after the timer cut to a detector, a latch and the drivers.
     - The dqs_gate bench runs dqs_rx from the pads through the 6 dB route, prints the delay from pre
       to open, pre's lead and their margin less 0.1 ns, and fails at or under zero.
     - Yes. The margin is 0.23 ns at ss, 0.26 ns at ss_cold and at least 0.43 ns elsewhere.

Findings while building the read port
-------------------------------------

These were met while the read port, the seamless reads and the hand-written deser were built, each
by a failing run of a bench named below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - B1
     - A late step of the gate sweep raises arm inside its partner read's burst, and that burst's
       postamble low of 1.08 ns opens the gate past the 931 ps timer at ff. No strobe follows, so
       the gate stays open and the sequencer waits for a quiet bus until the gate stage times out.
     - Gate training fails on a good route
     - The sequencer raises clr when the sweep's last result is in, with no read in flight, as well
       as at reset, at each stage start and at a time-out.
     - The logic bench's C1_late case, the read delayed with its clock over eight phases.
     - Yes, on the tt, ss and ff parameters.
   * - B2
     - The logic bench's C1 case shifts the read clock in a way that takes each read in the clock
       that launched it, so its 1 ns phase brings the burst 7 ns earlier than phase 0, before the
       earliest arm step.
     - A case that asks for a read latency the plan does not set
     - C1 stays in unchanged as a listed miss with its cause, and C1_late covers true delays.
     - The logic bench.
     - Yes.
   * - B3
     - Codes loaded half a word clock before arm changed while the last burst's open_d was still
       high at ss, at the minimum gap with a long lead.
     - R6 broken, codes moving under a burst
     - Codes change on the clock edge that raises arm, and the model's R6 check judges arm as it
       was just before that edge.
     - `tests/test_model_assertions.py` (a change on the arm edge passes, one 100 ps after it
       fires) and every training run of the logic bench.
     - Yes.
   * - B4
     - The fixed-slope stage before the ck and ckb split adds 45 to 100 ps at code 0, so the
       strobe lag at code 0 rises to 1.41 UI at ss and 1.50 UI at ss_rclow.
     - The strobe delay's range spent before training starts
     - Not fixed. The lag is printed at every corner.
     - The blocks bench at tt, ss and ff; the strobe chain bench alone at ss_rclow.
     - No. 1.50 UI at ss_rclow against the plan's 1.5 UI.

Findings while building the board models and the slicer's repair
-----------------------------------------------------------------

These were met while the slicer was repaired and the offset bench, the IBIS and AMI models, the
flow and the error-rate estimate were built, each by a failing run of a bench named below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - D1
     - Each slicer's threshold moved with the other slicer's previous decision, by 11.4 mV at tt,
       13.9 mV at ss and 7.9 mV at ff, because the other's recovery kicked the shared input
       through the CTLE's 1.54 kohm output. After a 1 the threshold dropped, so a decision tended
       to repeat the last bit. The aperture bench's 50 ohm source hid it.
     - Up to about 7 mV of vertical margin
     - The slicer's repair (L5).
     - The offset bench prints the shift after a run of ones against a run of zeros, the
       other slicer's decision and the slicer's own together, as offset_history_mv and
       offset_f_history_mv.
     - Yes, with no row.
   * - D2
     - The AMI model's coefficients follow the slicer load that the blocks bench fitted, so a
       change to the slicer moved its step error from 4.0 to 12.6 % at tt.
     - The shipped AMI model off the silicon
     - The parameters and the AMI header are regenerated with every change to the CTLE's load,
       and the bench refuses a header older than the parameters.
     - The ami_step row at tt, ss and ff.
     - Yes.
   * - D3
     - A peaking capacitor of the wrong size, drawn and netlisted alike, passes every check of
       schematic against layout.
     - The CTLE's codes off the shipped models
     - The AMI model's step error against the extracted CTLE at every code.
     - The planted CTLE fault, which the ami_step row must catch.
     - Yes.
   * - D4
     - C_comp by corner puts ss (495 fF) in the min column, against the IBIS rule that the min and
       max columns hold the smallest and largest values.
     - An IBIS checker flags the file
     - C_comp under [Model] is ordered by size, and [C Comp Corner] gives it by corner.
     - The ibis bench and ``tests/test_ibis.py``.
     - Yes.

Findings of the review of the built specification: the logic through the flow
-----------------------------------------------------------------------------

The review of the built specification found the logic too slow and too large for the kit's stock
flow (U2 to U5), and the review of the plan found its run time unmeetable without sharing (Q4).
Each row names the test or run that now covers it; the last two were met while closing the flow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - U2
     - At slow, with placement parasitics, the sequencer's CTLE choice is 22.4 ns too long for the
       8 ns clock, its time-out compare 11.2 ns and its deskew ends 8.2 ns, because each decides
       in one clock.
     - The logic cannot run at 125 MHz
     - Each decision is a registered tree that takes a clock more: the CTLE best kept at the last
       tap, the byte's worst and total formed over two clocks and then compared, the time-out's
       limit registered at the stage start, the scan results registered, counters only as wide as
       their counts. The stages stay within their budgets (logic bench; the README gives the
       figures).
     - The flow bench's setup slack at slow and fast after routing (flow_setup); the logic bench's
       word clocks per stage.
     - Yes.
   * - U3
     - The PRBS checker's error count misses by 11.9 ns, and the FIFO read decision (Gray decode,
       fill, miss check, valid) by 8.6 ns.
     - As U2
     - Two full-adder trees per lane, registered and added a clock later; a FIFO ready from the
       synchronised write pointer against the read pointer, with no decode, and a registered read.
     - The flow bench (flow_setup).
     - Yes.
   * - U4
     - The 3,162-pin reset net is buffered as ten buf_16 in series, and the falling-edge registers
       fail recovery by 2 ns at slow.
     - As U2
     - No reset on data registers; a synchroniser per module, kept apart from synthesis; a release
       retimed on the falling edge; a fan-out limit of 16, so the buffering forms a tree.
     - The flow bench, whose timing includes recovery; the logic bench's reset case (0 unknown
       outputs).
     - Yes.
   * - U5
     - The logic synthesises to 25,325 cells and 4,427 flops, each DQ's codes are held four times,
       and the flow repairs only its worst path.
     - The flow runs past CI's time and cannot close
     - One copy of each code in the registers, the flow's default repair, leaner counters and
       registers, within the budget of 12,000 cells (README, from the CI run's flow bench).
     - The flow bench prints the cells and flops after synthesis and after routing.
     - Yes.
   * - U6
     - The datasheet gave 1 tCK of static preamble, on which the gate never opens at ss.
     - Every read lost at ss
     - The datasheet gives 2 tCK of static low.
     - The lane, gate and model stimuli, which drive it.
     - Yes.
   * - Q4
     - Both the blocks and the lane benches need the strobe delay table, so "the sweep runs once
       per corner" could hold only by sharing.
     - An unmeetable budget
     - The full 128-code sweep in the blocks bench, which prints how far the lane's table lies
       from it; the lane bench's table from the 16 coarse codes and tap 2's fine steps. Every bench
       prints its CPU and wall time.
     - The lane's sample_offset row and the blocks bench's delay_fit_table_error_ps; CI's time
       in ``signoff/pending``.
     - Yes.
   * - F1
     - arm and the codes leave on the edge that raises arm, but were timed as ordinary outputs
       against the next rising edge, so those from falling-edge registers had half a period less
       and failed by 1.05 ns at slow; taken through two multiplexers, the codes settled 1.55 ns
       behind arm at slow, longer than the gate's shortest timer at ss.
     - Codes moving after the gate can open
     - Controls bounded from their registers' clock pins; each DQ's delay code and skip held in a
       rising and a falling output register, so that a code leaves through one multiplexer.
     - The flow bench's setup slack, and its print of how far the delay codes settle behind arm at
       each corner, against the gate's shortest timer at that corner.
     - Yes, in the CI run's flow bench (README).
   * - F2
     - The delay cells that the wclk trees use were open to repair, and the resizer took
       clkdlybuf4s15_1 for port and fan-out buffers.
     - About 1 ns lost on each such buffer at slow
     - The delay cells are kept out of repair; the wclk delay line places its cells by name.
     - The flow bench's setup slack and the deser input slack.
     - Yes.
