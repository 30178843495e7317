# Design failures

Each entry is a failure met while building the IP, with its cause and the fix that was taken.
Figures are from the schematic, from the block's own bench (`bench/NAME_*.sp` through
`bench/NAME.py`) at the corner named, unless the entry names another run. Figures of a circuit
before its fix come from the runs made while it was designed, which the benches no longer repeat.

## Bias and termination

**Beta multiplier stuck near 1 uA.** `mult=4` on a kit nfet does not multiply it, so the pair
ran 1:1. Fix: w=8 nf=4 for the four-unit device. Only `m=` on the instance line multiplies a kit
device, so consumers mirror nb with `W=2 L=1 m=k`.

**Bias mirror without headroom.** A pfet_01v8 mirror needs about 1.4 V of Vsg at 20 uA. Fix:
pfet_01v8_lvt, W=8 L=2.

**Start-up pull-up rejected at ss.** W=0.42 L=20 fails the BSIM parameter check (Pclm not
positive). Fix: L=8.

**Noisy pad current in the ESD bench.** The kit diodes' series resistance is a few picoohm, so the
source current carries about 15 uA of numerical noise. Fix: save the diodes' `[id]` and add them.

**Termination capacitance.** Regular pfet switches of L=0.15 gave 210 fF at the pad. Fix: lvt
switches of L=0.35, 174 fF at tt. This is still on top of the 119 fF of the ESD, so the pad carries
more than the 200 fF of pad and ESD that the route model allows for. It stays open (see the README).

**`{param}` in a `tran` line inside `.control` is not expanded.** Fix: `.tran` as a dot line with
`run`, or a `.csparam` read as `$&name`.

## Lane bench

**Tests that could not fail.** `pytest.approx` keeps an absolute tolerance of 1e-12, so checks of
femtofarads and picoseconds passed almost any value, and the channel fit's bar sat at its own
result (0.3 dB against 0.282 dB). Fix: `abs=0` on small quantities, and bars from a reasoned
tolerance (half a CTLE code step).

**Termination power did not depend on the window.** With constant currents the energy test's VDDQ
power came out the same for any window. Fix: current pulses across the window's ends, with the
window typed into the test.

**Thresholds at 0.9 V at every corner (L8).** The lane's Python sliced ck, ckb and wclk at 0.9 V
and its stimulus swung 1.8 V against a 1.71 V supply at ss. Fix: every call takes the corner's
vdd, and a clock whose rails do not match it fails.

**XSPICE flip-flops one event late.** In this ngspice, a `d_dff` or `d_dlatch` fed from an
`adc_bridge` took the data of the event before the clock edge, so the first edge after a data
change was missed and the behavioural slicer and deserialiser lagged by one bit. Fix: the
stand-ins' logic is built of B-sources driving small RC nodes.

**clr against the minimum gap.** A clr raised one word clock (8 ns) after arm falls at bit 12
lands 6 ns after the data end, while the next static preamble starts 5 ns after it at the 8 tCK
gap. Fix in the benches: bursts 14 tCK apart. The logic's own rule is in the design review table.

## Channel

**No `pi` in ngspice expressions.** `{2*pi*...}` gave "Undefined parameter". Fix: a
`route_twopi` parameter.

**`m=` ignored on a kit poly resistor.** The far-end driver's leg came out three times too high.
Fix: three leg instances written out.

**Ladder fitted with the line's own per-mm R was 1 dB off.** The route is not low-loss (R is
about wL at 1 GHz), so L and C cannot be taken over unchanged. Fix: fit the skin and dielectric
values of the ladder, then set the T line to the group delay.

**DC resistance driven up by the fit.** Left free, it went to 0.45 ohm/mm to stand in for the
missing low-frequency skin effect. Fix: hold it at 0.3 ohm/mm and add a 10 MHz skin corner.

**Far-end driver lost the 1 GHz preamble at ss (L1).** The 3.9 um predriver NMOS let the gate of the
W=400 pull-down fall so slowly that the pull-down released about 0.5 ns after its input, and the
first toggling preamble high reached only -68 mV at the ss pad. Its bench measured edges on a 2 ns
pulse, so nothing showed it. Fix: three poly legs of 0.2, 0.3 and 0.5 of the conductance whose
gates move in 40 to 61 ps, with the pin's edge set by a stagger of taps instead of a slow gate. A
lone 500 ps pulse now keeps its width within 23 ps at every corner, crossed ones too (channel
bench, `bench/pod_pulse.sp`).

**Staircase edge read as a 2 us rise.** Gate kickback through Cgd put 10 to 20 mV steps on the
falling edge, and `rise=1` caught one of them. Fix: each edge is timed inside its own half of the
edge deck.

**Driver's legs switched off together.** The NOR and NAND that select the legs had unequal rise
and fall times, so legs 2 and 1 released at once and the rising edge lost its stagger. Fix: both
select paths sized to about 75 ps in each direction.

**Driver on-resistance spread.** With a W=200 NMOS it was +18 % and -17 % over corners, because
the poly's corners add to the NMOS's. Fix, partly: W=400, about 2 ohm. The poly's own spread of
about 15 % remains. With the three-leg driver it is +17.6 % at ss and -16.5 % at ff (channel bench),
and the high-poly resistor alone moves +15.1 % and -14.3 %, so it stays open.

## ESD

**Kit diode cells stall the transient.** The clamps were first the kit's pd2nw and pw2nd diodes.
Their series resistance is a few picoohm after area scaling, and every transient with them at a
driven pad stopped with "timestep too small" within a few nanoseconds. Fix: the clamps are the
drain junctions of an off PMOS in the VDDQ well and an off NMOS in the substrate, 70 fF at tt.

## CTLE

**No headroom with DQ on the gate.** With DQ straight on the lvt gate (Vgs about 0.7 V) the
source sat near 0.2 V at tt, and the tail had no room at the 0.57 V low at ss. Fix: a resistive
level shift toward vdd that passes 0.44 of the swing. The DQ and Vref pins each see about 6 kohm
to vdd and carry about 0.15 mA.

**Output common mode out of range.** With mirrored tails only it was 1.10 V at ss and 1.49 V at
ff, because the load drop follows the resistor corner and vdd. Fix: half of each tail is a poly
resistor to vss, giving 1.23 to 1.45 V.

**Binary-weighted degeneration could not follow the curve.** The resistance per code is not
linear in the code (a 5 times range, worst error 69 %). Fix: series segments shorted by switches,
plus one segment for codes 12 to 15, with values fitted on the tt AC bench.

**Output pole near 2 GHz.** With only the slicers as load every code was about 1 dB high at 2 GHz.
Fix: 56 fF of MIM on each output.

**Compression at 1 GHz.** The degeneration capacitors short the degeneration at high frequency, so
a 1:1 level shift compressed 1.25 dB at 300 mV. Fix, partly: the 0.44 shift gives 1.01 dB at tt and
1.02 dB at ss at 1 GHz in the blocks bench of CI, still over the plan's 1 dB.

**Pin current from the level shift (L3).** The resistive level shift put about 6 kohm from vdd on
each input, so each pin drew 0.15 mA and sixteen CTLEs would move the shared Vref by 120 mV. Fix:
lvt PMOS source followers, each in its own n-well tied to its source, lift DQ and Vref by about
0.4 V onto the pair, so both pins see only gates.

**Output common mode from tails mirrored off nb.** Without the level shift's divider it came out at
0.96 V at ss and 1.41 V at ff. Fix: the tails take their reference from vdd through a high_po
resistor into a local diode, gated by the follower bias, so power-down still turns them off. It is
1.26 to 1.43 V at all seven corners.

**Follower sources out of room at the DQ high.** Standard-Vt current sources stopped the follower
near 1.1 V at ss. Fix: a wide lvt diode and sources. Wider sources again slowed the follower by
1.2 dB at 2 GHz, so they stay at w=40.

**Codes off the target once the free gain was gone (L11).** Binary-weighted segments left 0.8 dB of
error, and the first build was 1.25 dB high at 2 GHz. Fix: one segment for c2 and c3 together,
bit-switched capacitors to vss and a fixed RC branch near 770 MHz, fitted on a port model of the
core and corrected three times on the tt AC bench. The worst curve error at tt is 0.76 dB and the
worst peaking error 0.40 dB, with peaking rising at every code.

**Low codes at ss below 0 dB.** At ss the RC corner moves every pole down by about 25 %, so codes 0
to 2 peak at -1.40, -0.81 and -0.21 dB. The rule was judged at tt, where it held, and training
picked a higher code at ss. Fixed by the repair below (T10).

**Degeneration switches and output pole (T10).** The degeneration was a series string of
standard-Vt NMOS switches with their bulk at vss. Their channels sat at 0.3 to 0.7 V and followed
DQ, so at tt one switch went from 96 to 124 ohm across a 300 mV swing either way and to about
150 ohm at ss, and a code's degeneration moved with the data. The 72 fF output capacitors and the
slicers put the output pole near 0.76 GHz, so code 0 peaked at -1.1 to -1.4 dB at ss, ss_cold and
ff_rchigh. Fix: parallel legs, each a poly resistor from sp with an lvt switch that closes onto
sn, which follows Vref. The switches are 2 to 4 % of their legs, and their on-resistance moves at
most 17.6 % over the swing (ss_cold). The output capacitors went to 20 fF, the banks moved behind
the mid-band resistor, and the code map was refitted. The output pole is 1.11 GHz or more at every
corner with one slicer evaluating, and code 0 peaks at +0.22 dB or more at all seven corners (CTLE
bench, schematic). Open: the on-resistance still changes 2.4 times between ff and ss_rclow, as any
MOS switch does over temperature and supply, against the plan's 20 %, and the curve error up to
2 GHz at tt rose from 0.76 to 2.04 dB, because the output pole now sits above the target's 1 GHz
pole.

**CTLE bench load.** The CTLE benches held both slicer clocks low. In the lane one slicer is
always evaluating, which loads the outputs more, and on an intermediate sizing this lowered the
output pole from 1.51 to 1.22 GHz at tt. Fix: the benches hold one clock high and one low, and the
code map was fitted with that load.

**Short-band case never reached its check.** `ctle_short_band.txt` carried the garbled row, so its
test passed on a parse error. Fix: every CTLE case file is written by `make_ctle_cases.py`, and the
tests match each error's message.

## CTLE layout

**LVS refused the schematic.** Its estimated wire loads are ideal capacitors. Fix: they were
removed once the netlist was frozen, and the extraction now brings the real ones.

**Bank plates shorted.** The bank capacitors' bottom plates came out shorted together, because
the metal 2 lanes from the plates crossed each other's stubs, and a landing via for the top
plates fell on a bank lane. Fix: the lowest plate's lane runs outermost, the bank tracks are
ordered the same way, and the lanes run outside the landings.

**Drawing errors.** DRC found gate straps that began beside their contacts (m1.4), a gate bar under
a dummy finger (poly.2), overlapping contacts at the guard ring's corners (licon.1), NPC pieces
closer than 0.27 um (npc.2), follower wells 1.12 um from the bias well (nwell.2a), a via stub with
too little metal 2 enclosure (via2.5) and top-plate wires too close (m4.2). Each was fixed in the
script.

**Gain deck with both slicers precharging.** The extracted top-code gain read 0.7 dB high while the
gain deck held both slicer clocks low. Fix: one clock high, as in the lane.

**Switch probes lost in extraction.** The CTLE bench measured the degeneration switches through
their device names, which extraction renumbers, so every extracted run failed. Fix: the switches
are measured in their own deck on the schematic only, and the bench says so when its CTLE is
extracted.

**Model's CTLE fit missed at 4 GHz.** On the extracted CTLE at ss the three-pole form missed codes 8
to 15 by up to 1.13 dB at 4 GHz, past the fit's 1 dB, while it held within 0.34 dB up to 2 GHz
(`signoff sim` of the lane bench at ss). Fix: the fit and its check span 1 MHz to 2 GHz, the band
of the CTLE's target curve and of its bench's fit, with the same tolerance.

Open: the extracted output pole at ss is 0.98 GHz, under the plan's 1 GHz, because the schematic's
outputs carried no wire load. Code 0 still peaks at +0.23 dB there.

## Strobe receiver and gate

**Duty-cycle distortion from one comparator.** A single five-transistor comparator gave 40 to
70 ps of DCD from its slow mirror edge. Fix: two comparators with swapped inputs and
cross-coupled inverter pairs, with the load resistor trimmed.

**Current in power-down.** The comparator pairs leaked 250 to 450 uA with pd high. Fix: park the
mirror and output nodes high, and gate the outputs with a NAND on pdb and a NOR on pd.

**Tails at a tenth of their current.** `mult=` is ignored on the kit's devices. Fix: `m=`.

**Ripple counter too slow.** A ripple counter took about 300 ps a stage at tt, so the decode came
after the ninth fall. Fix: a Johnson counter with every stage on one clock.

**Close sampled too late at ss.** Sampling the close on the ninth rise missed setup at ss and the
gate stayed open. Fix: decode on the eighth fall, carry it to the ninth rise with a second flop,
and close on the ninth fall while arm is low.

**Gate opened into the idle after a burst with no preamble.** On the 6 dB route at ff the last
data low merged with the postamble into about 0.85 ns of pre, longer than the 0.75 ns timer. The
rule that the low must begin after the gate was armed and closed does not stop it. Fix: the gate
is ready only after about 1.5 ns of quiet pre while armed and closed, and any shorter low clears
it.

**Gate reopens on a burst with no preamble at ff (R5, T8).** pre flags each data low for 0.43 to
0.47 ns at ff, and the gate's timer (about 6 kohm and 50 fF) fired in about 0.35 ns, so on the 6 dB
route the gate opened on the burst with no preamble and passed 14 of its edges until clr. The bench
printed the latency from pre to open, which held about 0.6 ns of logic after the timer, so the
plan's 0.7 to 1.5 tCK passed while R5 failed. Fix: a timer of about 10 kohm and 100 fF that rests
at the supply and falls while pre is high, run only while the gate is ready. An lvt inverter
detects it and sets a NOR latch that drives the strobe gate and the open wire directly, with the
counter's resets and the ready logic off that path. The bench now sweeps a lone low of pre. The
shortest opening low is 0.81 tCK at ff, and `make r5` keeps the gate shut on the burst with no
preamble at tt and ff.

**Timer detector late at ss_cold.** With standard devices the inverter after the falling timer
node had little overdrive at 1.71 V and -40 C, so ss_cold opened about 0.4 ns later than with lvt
devices and left 0.08 ns before edge -2. Fix: an lvt inverter.

**Kicker held the gate open.** A 1.5 um kicker on the timer node, driven by the detector alone,
beat the 2 um refill device. The timer output stayed high, the set-dominant latch stayed set, and
clr could not close the gate. Fix: a 0.6 um kicker in series with the timer's enable, a 4 um
refill, and a timer that stops as soon as ready falls or a close is pending.

**pre late behind the strobe (P5).** pre rose 0.51 ns after the pad reached -150 mV at ss, where
dqs takes 0.18 ns, so it led the first toggling rise by only 1.69 ns. Its Schmitt trigger switched
near the top of the detector's slow swing, and a minimum NOR drove the gate. Fix: a plain
inverter, half a bias unit drawn from the detector output while pre is low for hysteresis, the tap
moved to about -0.075 VDDQ, and a 1.5/3 NOR. pre now takes 0.34 ns at ss and leads by 1.86 ns.
Long-channel feedback devices for the hysteresis loaded the detector and slowed pre to 0.69 ns,
and a wider detector pair gained nothing.

**Sweep rungs too close together.** With 3 ns between the clr and the next low, ready was set only
after pre had risen at ss. The timer then started late and the sweep would have reported a longer
low than the gate needs. Fix: 3.5 ns of quiet after each clr, which leaves ready set at least
0.8 ns before the next low.

**Reopened on the postamble.** With arm rising again just before the ninth fall, the ready latch
saw pre still low in the instant before the postamble and the gate reopened. Fix: ready sees the
closed state delayed by about 1 ns.

**Nonphysical operating point.** An xhigh_po resistor with a node at 1.8 V at the operating point
gave a closed state at -1 V with the gate open from time zero. Fix: high_po for that resistor.

**Timestep too small at a PWL corner.** Fix: a maximum step of 20 ps in the gate deck.

**First strobe edges after the static preamble.** The first lane's fixed peaking held the shift of
the first data edges to 8 ps at tt but 42 ps at ss, and its degeneration peaked 16.6 dB at 1 GHz,
so the first preamble rise came about 72 ps early. Fix: 0.75 kohm with 510 fF of degeneration,
about 6 dB. The data-edge shift is now 3.5, 1.9 and 5.5 ps at tt, ss and ff (dqs_rx bench).

**Duty cycle trimmed by unequal loads (L4).** The comparators' loads were l=4.3 against 3.5, a
standing offset against the first high after the preamble. Fix: mirror-image halves with equal
1.4 kohm loads, each output one inverter from the opposite comparator, and a cross-coupled pair
across the outputs.

**Current fight in power-down.** With both outputs parked low the cross-coupled pair drew 650 uA.
Fix: a PMOS header on the pair's pull-ups, cut in power-down. A 0.42 um device discharging 88 tail
units left 571 uA for 3 to 5 ns at ss_rclow; a 2 um device leaves 5 uA.

**xhigh_po overflow at ff.** The body term of the gate's timer resistor and of the receiver's pre
divider overflowed at the ff operating point, and the run failed. Fix: high_po.

**pre too slow for the faster receiver.** At ss pre came 0.70 ns after the pad reached -150 mV,
60 ps before the first dqs rise. Fix: 8 bias units and a threshold near -0.087 VDDQ, 0.51 ns.

**open too weak for eight branches (L8).** With the whole open wire as its load, the old 2/4
inverter gave 1.54 tCK from pre to open at ss. Fix: a two-stage driver and a 6 kohm timer, 1.39 tCK.

**Comparators in triode at ss_cold.** The constant-gm bias gives 12.4 uA a unit at ss_cold against
19 uA at ss, the first stage's outputs sat at 1.50 V, and the standard PMOS mirror needed 1.24 V of
source-gate voltage, so the comparator pairs had 50 mV across them, oa swung only 0.35 to 1.3 V and
the delay was 366 ps (dqs_rx bench). Fix: lvt mirrors (9/0.35) and 2 kohm loads, 191 ps.

**Output pair fought the drivers at ss_cold.** The drivers' 7.5 um PMOS against the cross-coupled
pair's 1.8 um NMOS was nearly balanced at ss_cold, and the output stage took 180 ps after the
comparators. Without the pair the duty-cycle distortion reached 49 ps at ss_rclow and 62 ps at
ff_hot. Fix: a weak pair, an lvt NMOS follower from each output's own comparator, and lvt
pull-ups, all on the header cut in power-down; a two-stage output gave 346 ps and was dropped.

**Peaking lost with higher loads.** 2.5 kohm loads on 9 um comparator gates put the output pole
near 1 GHz and cut the peaking to 2.3 dB, and a zero near 140 MHz let the data edges after the
preamble move by 14.7 ps at ss_cold. Fix: 5 um comparator inputs, 2 kohm loads, and the zero kept
near 400 MHz.

**Duty cycle against the corner.** The pull-up to pull-down strength ratio moves with temperature,
so rises come late at cold and falls late at hot: 20.0 and 21.9 ps at ss_cold, 12.4 and 15.7 ps at
ff_rchigh, at most 8.7 ps at the other five corners (dqs_rx bench), against 10 ps. Across ss_cold and
ff_hot the spread stayed at 28 to 33 ps in every sizing tried; a resistor under the driver NMOS
moved only the balance point. Open: a conversion to CMOS whose edges do not follow the PMOS to NMOS
strength, or a gate that times on the rising edges of both dqs and dqs_b, which lie within 2 ps of
each other at every corner.

**Gate reopens on a burst with no preamble at ff (R5).** pre flags each data low for 0.43 to
0.47 ns at ff, and the gate's timer fires in about 0.35 ns, so on the 6 dB route the gate opens on
the burst with no preamble and passes 14 of its edges until clr (`make r5` at ff). At tt it holds.
Open: the timer must hold at least 0.7 tCK at ff while the gate still opens before the first rise
at ss.

**Datasheet preamble too short for the gate.** The datasheet gave a gapped read's preamble as one
static low tCK and one toggling tCK, with no postamble length. The gate's timer needs pre held for
its shortest opening low, which the README's results give, and one static low tCK holds pre for
barely longer than that at tt and for less at ss. With that preamble on one gapped read through the
6 dB route, the far-end driver at 40 ohm and arm raised 3 tCK before the preamble, the gate never
opened at ss and every bit of a PRBS7 run was lost on the ss codes. At tt it opened after edge -2
had begun, and at tt with VDD at 1.71 V and 105 C the tt codes lost bits. On 2 tCK of static low
the gate opened well before edge -2 at tt, ss, ff, ss_cold, ff_hot and tt at both supply ends, and
the lane read every bit right (runs of the lane outside the benches, their decks not kept). The
lane, gate and model stimuli all drive 2 tCK of static low, so no bench had driven the shorter
preamble. Fix: the datasheet's Reads and operating conditions give the preamble and postamble that
the benches drive.

## Strobe delay

**Code-dependent tap load.** In a two-level pass-gate tree one gate a group is on at every code,
so four taps carried the next level's load and taps came out 83 or 96 ps by code, with 27 ps of
duty-cycle error. Fix: a small output inverter on each tap, and a matching gate load on the
buffer's inner node.

**MIM fine steps against MOS taps.** MIM capacitors move about 30 % with the capacitor corner, in
the same direction as transistor speed, so eight fine steps ran from 0.48 taps at ff to 1.27 at
ss and the 63 to 64 carry went negative at ss. Fix: NMOS gate capacitors, which track the taps'
gate loads.

**Top-plate switch.** An NMOS switch on the top plate passes a rising edge only part way, so the
fine span ran 0.65 to 0.9 of a tap over corners. Fix: the switch sits at the bottom plate.

**ck stuck high.** The cross-coupled keeper in the ck and ckb split won against the node fed
through two pass gates, and the operating point latched. Fix: no keeper, a wider pass gate and a
full inverter driving the split.

**Whole strobe period lost on a code change (R6).** The one-hot select lines take about 300 ps to
move at ss, and while they move no pass gate is fully on, so the tree holds its level and a low
half-period is dropped. Codes change only while the gate is closed, which covers it. With the turn-back
line of attempt 2 below no period is lost (`make r6` at ss: 9 in, 9 out, no runt).

**Insertion delay (L2).** Code 0 is 783 ps at tt and 1040 ps at ss, far above the 150 ps for gate,
wire and tap 0 that the plan assumed, so the strobe lags its data by 1.9 UI at tt and 2.4 UI at ss
at code 0, over the 1.5 UI that lets a bit 0.5 UI ahead of its strobe find a slip.

Attempt 1 drove a sixteen-cell NAND turn-back line straight from the strobe wire, so code 0 passes
four gates. The lag at code 0 came down to 1.03 UI at tt and 1.35 UI at ss (strobe chain bench,
one burst), and to 1.47 UI at ss once two inverters carried the fine stage's load. It was not
kept, because of three faults seen in its sweeps at ss: a 240 ps tap needs a fine node whose slew
exceeds half a period, so ckb lost edges at fine codes 5 to 7, and with the load split over two
inverter nodes the first edge after idle still vanished at code 127 after 32 NANDs; the duty-cycle
distortion was 55 ps at fine 0 and 77 ps at code 127, because the slow strobe wire drives the first
NAND straight and its threshold moves with the corner; and the 128-code sweep with the deser's
clock inputs as load cost 26 CPU minutes a corner at tt and ss and 64 at ff, which CI cannot carry.
Open: the turn-back line needs a buffered input with its threshold at mid-rail, a fine stage that
spans a tap with both edges driven alike, and a sweep in one transient.

Attempt 2, kept, mends those faults on the same line. One inverter at mid-rail takes the strobe
wire. It and the line's output each carry half of the fine load, as transmission gates to N and P
gate capacitors, which leave only junctions on the node when they are off. The nands are twice
minimum, so a tap is 121 ps at tt and 160 ps at ss, and half a tap on a node keeps its slew well
inside a half period. Code 0 is 318, 420 and 242 ps at tt, ss and ff, and every one of the 128 codes
is monotonic at each corner (strobe_dly bench). A sweep in one transient was weighed and not built:
each code still needs its delay and a period of quiet, so it would save only the operating points.

**Minimum-width nands.** With minimum nands and a load copy on each return node, the wire
capacitors set the delay and a tap was 170 ps at tt, more than a fine stage can span. Fix: nands
twice minimum with no load copy, 121 ps a tap.

**Fine load off the line's output.** The first cut's gate capacitors with their switch at the far
plate loaded both fine inverters at every code, 213 ps at code 0 at tt. Fix: transmission-gate
units, and no fine inverters of their own.

**ck against ckb grows with the fine code.** The split's inverter branch and its pass-gate branch
take a slow edge apart, so with half the fine load on the node that feeds them ckb rose 26 ps ahead
of ck at fine code 7 at ss. A restoring inverter after the line, or a second fine inverter at the
input, cost 50 to 100 ps at code 0; fine loads on the two branches parted by 27 ps at ss. Fix: the
inverter branch's threshold sits above mid-rail, which centres the skew over the fine codes, +11 to
-16 ps at ss and +15 to -3 ps at tt, just over the plan's 15 ps.

**Sweep run time.** The new line has about twice the devices of the first cut, and the per-code
windows still followed the first cut's delays, so a corner took about 50 CPU minutes. Fix: windows
fitted to the new code 0 and tap. Each ngspice run holds about 0.9 GB, so the sweep stays at two
runs side by side.

**Interpolated code table (L6).** The bench simulated 24 of the 128 codes and interpolated the
rest. Fix: every code is simulated at each corner, in two runs side by side.

**Sweep codes shifted by one.** With the sweep split into eight runs, the run from code 115 set
the bits of the code before on every code that it printed, at every corner, and the fit found the
table not monotonic at ff (a clean-clone CI run). ngspice's `.csparam` carries 115 as
115 - 1.4e-14 (codes 109 to 116 are off by that much either way), and `floor` took it down to 114.
Fix: the deck rounds its first and last codes and prints the code that its bits make, and the
bench fails on any code whose bits are not its own.

**ck against ckb moved with the fine code and the corner (T9).** Both halves of the fine load sat
on nodes that move the same way (the input inverter's output and the line's output), so the load
slowed the clock's rise and fall by the drivers' unequal strengths. The split's inverter and
pass-gate branches then took that slow edge apart, and the skew ran from -3.4 to +15.2 ps at tt and
to 23.0 ps at ss_cold. Fix: half of the fine load moved to an inverter after the line, so every edge
meets one loaded rise and one loaded fall, and a fixed-slope inverter feeds the split. The worst
skew over the 128 codes is 7.5, 11.1, 8.9, 12.1 and 11.4 ps at tt, ss, ff, ss_cold and ff_hot
(strobe_dly sweep, schematic).

**Threshold trim followed the corner.** A high-threshold buffer after the line cancelled the fine
code's effect at tt but put ss at +25 ps, because the edge it corrects slows with the corner.
Cross-coupled keepers on ck and ckb moved ss_cold's alignment from -1 to -9 ps. Neither was kept.

**Sweep driver weaker than the gate.** The sweep drove the strobe wire with a 4/9.6 um inverter
where the gate uses 13/30 um. On that slow edge the input inverter's threshold drift with
temperature spread the duty cycle by about 30 ps between ff_hot and ff. Fix: the sweep, the
single-code deck and the deser bench drive the wire through a copy of the gate's output stage.

**Even and odd coarse codes alternate.** A tap's forward and return nands switch the same way on a
given edge, so each tap shifts the duty cycle by twice a nand's rise-against-fall difference, 5 ps
at tt and 10 ps at ss_cold. It stays within the 15 ps budget and is noted in the block.

**Sweep cost not reduced.** Stopping each code just past its last edge cuts simulated time by 11 to
14 %, but CPU under the shared load was 776 s against 688 s at tt and 971 against 982 s at ss. A
25 ps time step moved delays by up to 19 ps, so the 10 ps step stays.

## Lane

**CI out of memory.** ngspice holds about 1 MB per kit device: 2.1 GB for the strobe chain deck and
0.9 GB for each strobe delay sweep run. Six benches at once asked for more than the machine's 23 GB,
and the kernel stopped three strobe chain runs, so the blocks bench at tt and ss and the lane bench at
ss failed in a clean-clone run. Fix: `run_deck` takes one-gigabyte slots, as many as the deck's kit
devices in thousands, from a pool of 70 % of the memory shared by every run on the machine, and
waits until they are free.

**Lane transient past its guard at ff.** With six benches at once, the ff lane's 175 ns transient
ran past its 30-minute time-out in the same clean-clone run. Fix: time-outs as guards only, well
over a run's time under load (lane 80, strobe delay sweep 90, deser 50 minutes), and bench limits
of 110 and 118 minutes. Open: CI's run time (see the README's open items).

**CI run time.** The clean-clone run with the memory hold in place took 86 minutes on 8 cores,
against the plan's 30. The blocks and lane benches each simulated every block at their corner,
so the twelve 128-code sweeps alone cost about 25 CPU minutes each. Fix, in six steps:
- The blocks and lane benches share their block runs at each corner (`dolmen/shared.py`). Each
  run is simulated once, by whichever bench takes it first, in the blocks bench's run folder.
- The sweep is split into eight runs side by side in place of two.
- The long decks use KLU. On the same codes and bursts at tt (the sweep, deser and gate decks
  run alone, with and without it) it gives the same figures to the printed digit and saves 14 % of the sweep's CPU time, 12 % of the deser bench's and 27 % of
  the gate bench's.
- Under signoff the tt and ff benches run at a lower priority than ss, whose sweep, fit and
  lane transient are the longest chain.
- Memory is counted in quarter gigabytes from 75 % of the machine's, 100 MB and 1 MB per kit
  device a run, in place of whole gigabytes from 70 %. A run at lowered priority never waits
  inside the pool's gate and leaves 4 GB free for the ss runs. In the run before this step the
  ss benches waited about seven minutes for memory behind the four tt strobe chain runs.
- The strobe chain's drift runs at tt come after every run that the fit waits for. Before,
  they held the memory that the tt code 0 run needed, and the tt lane started 30 minutes in.

With the first two steps CI took 64 minutes and 301 CPU minutes of ngspice, with the sweeps
at 142 of them. With all six it took 44 minutes and 194 CPU minutes: the sweeps 77, the lane
transients 54, the strobe chain 21, the route pulses 15 and the deser 14. Open: 30 minutes on 8
cores is out of reach. A corner's lane transient can start only after its fit, which waits on all
of that corner's block runs. Over the three corners these take about 140 CPU minutes, over 17
minutes on 8 cores, and each lane transient then takes 15 to 18 minutes by itself. Each ngspice
run also spends about 23 s expanding its subcircuits before the first operating point. Meeting
it needs a strobe delay and a deser with fewer devices (strobe_dly holds 772, the deser 848, the
lane 2,302), not a lighter bench.

**Benches sharing their runs (T1).** The lane bench took its block runs from the blocks bench's
run folder, keyed by a digest of some sources, so a sign-off figure could be made by the other
bench and an input that the key left out was shared unseen. Fix: each bench simulates every run it
needs in its own folder and caches nothing. On the benches as they were, the lane bench alone at
ss then took 3,915 CPU s of ngspice (`bench/run.py lane --corner ss`, outside signoff). The cost
came down in the benches themselves:
- The lane bench runs only the block runs that the model's fit takes: the CTLE's AC response, the
  deser at skip 0, the routes' loss and the driver's resistance, and the gate's transient deck.
- strobe_dly is split into its selects, strobe path and open path, with the same devices. The
  sweep holds the selects and the strobe path, the open path runs apart at the 16 coarse codes
  that alone set it, and each code's run measures the rise after one fall, a period shorter. At
  ss the sweep went from 1,690 to 1,035 CPU s. Its table stayed within -4.2 to +1.1 ps of the old
  one, with the largest step 24.2 against 24.5 ps. The ck against ckb skew it prints moved from
  15.8 to 12.3 ps at ss with the shorter history before the measured edges.
- The strobe chain ends at the deser's clock inputs, since its lag ends at ck and ckb: 255 to
  148 CPU s at tt, with the lag at 474.4 against 475.3 ps. It no longer reruns the termination
  and ESD benches.
- The lone route pulse stops at 8 ns, 1.5 UI past its main lobe with room (146 to 45 CPU s at ss),
  and the step at 31 ns with a 10 ps step ceiling (145 to 90 CPU s at tt), which moved its pulses
  by under 0.01 mV.

With each bench on its own runs the clean-clone run of `.ci/run` took 60 minutes on 8 cores and
297 CPU minutes: blocks 2,297, 2,158 and 3,110 CPU s at tt, ss and ff, lane 2,712, 2,988 and
4,275, logic 264. The lane bench's fit runs alone take 1,500 to 2,800 CPU s, the lane transient
1,118 to 1,482 and the sweep 1,000 to 1,900 in each bench. Open: 200 CPU minutes and 30 minutes
need a strobe delay and a deser with fewer devices (772 and 848 of the lane's 2,300).

**Lane run time.** With eight whole delay lines on the strobe wire, a 3 ns run of the lane deck at
tt did not finish set-up in two minutes. Fix: the seven other lines are represented by their input
inverter and wire. A 3 ns run of the lane deck at tt with `rusage` still spent about 100 s setting
up its 1,700 kit transistors before the operating point, most of it in the deser (800) and
strobe_dly (400).

**First strobe edges lost at ss.** After the 2 tCK static preamble the pads' difference sits about
400 mV below zero and decays only with the route's slow tail, so at ss the toggling preamble's two
edges never cross zero at the pad and dqs_rx passes 16 edges (bench `lane` at ss in CI). The strobe
lags its data by 1.22 ns at code 0 there and needs a slip of 2, which the lost edges no longer
give, so the lane samples a UI early. Raising dqs_rx's peaking (degeneration of 7.4 and 9.9 kohm in
place of 4.9 kohm) did not bring the edges back in a one-burst run at ss. Fix: the driver's
repair (L1) brought the edges back: all 18 reach the slicers at ss (strobe chain bench, none
lost). The turn-back strobe delay (L2) then shortened the lag to 1.24 UI at ss, within the reach
of a slip of 2.

## Slicer and deserialiser

**Slicer memory through the latch.** With the NAND latch tied straight to the StrongARM nodes,
the latch's input load depended on its state and gave more than 5 mV of memory. Fix: inverters
buffer the nodes.

**Slicer nodes apart at the start of evaluation.** During precharge the tail recharged through the
input pair, so the output nodes began the next evaluation up to 360 mV apart. Fix: 2 um precharge
devices and equalisers.

**Slicer still too slow and too coarse.** Clock to output was 320 ps at ss (blocks bench in CI)
against 200 ps, some 5 mV decisions at 1.2 V common mode came out wrong, and the kickback was 18 mV.
Fix: see the kickback notes below. Clock to output of a 5 mV decision is now 206 ps at ss.

**Hold latch margin of 30 ps.** The deser's clock went through 0.5 um pass gates and a slow flop.
Fix: the strobe drives 1/2 um pass gates through a two-stage buffer, and the flop's output is an
inverter.

**Upper group never shown at skip 2.** The group select on t15 raced the fall of open_d. Fix:
select on t13. The lower group is then held about 2.7 ns after its wclk rise, not 4 ns.

**Last hold latch closed early at ss.** Fix: gate the enables with open_d delayed by four gates,
and make the reset NOR of the two copies.

**Count slipped two edges at skip 1 at ss.** Two series pass gates made t0 miss its setup. Fix: a
decoded one-level skip select.

**Set-up time of three deser copies.** Three copies in one netlist took 158 s to set up, against
24 s for one. Fix: one skip a deck.

**Lower group held only 2.7 ns.** The group select switched at counted edge 13. Fix: it switches
from t15 through a replica delay longer than wclk's t7 path, and half is the buffered select, so
d[7:0] and half hold at least 4177 ps after wclk (deser bench at ff).

**Reset could switch groups early.** With the select formed as delayed t15 or reset, at skip 2 the
reset came about 0.6 ns after the last edge and beat the replica delay. Fix: the reset joins t15
ahead of the delay.

**First counted edge lost at ss_cold, skip 1.** The skip flop, clocked through two inverters, reached
t0 too late within half a period, so the deser acted as skip 3 and 17 bits came out wrong. Fix: the
skip flops are clocked from ck and ckb directly, and the reset is released from the first open_d
buffers.

**Slicer printed 1000 ps for a missing edge (L7).** Fix: a cycle with no right output edge is
counted in slicer_missing_edges, which a row holds at zero, and its clock-to-output is left out.
The 5 mV cycles still fail at every corner (L5), so that row is open.

**A node named vdd hides a `.csparam` of the same name.** Fix: another name for the supply node.

**Deser output keeper too strong.** A weak keeper (L = 1 um) held the hand-written deser's output
latch against a capture latch feeding it through a pass gate. At tt the outputs settled 0.5 ns
after the load opened, after wclk, and 30 bits were wrong. Fix: the keeper opens through a pass
gate while either load is open.

**Deser captures unsettled at ss.** The data lines were driven by pass gates straight from qr and
qf and carried about 40 fF. A capture stored 0.75 V and 5 bits were wrong at ss, code 0, skip 0.
Fix: each line is buffered by an inverter pair.

**Deser's last bit lost at skip 2, ss.** Slot 15 was closed while open_d is low, so that the reset
after a skip-0 burst could not reopen it. At skip 2 the last bit's edge is the burst's last edge and
open_d falls about 0.7 ns later, before the capture settled (2 bits wrong at ss, code 0, skip 2).
Fix: the load pulse has its own short RC and closes before that reset arrives, slot 15 no longer
depends on open_d, and wclk keeps the longer RC.

**Deser bench tail too short.** At ss, code 127, the last wclk had not fallen by the end of the run
(11 falls for 12 groups). Fix: the tail after the last edge is 8 ns.

**Weak capture of a one at ss_cold.** The capture latch's series PMOS pair (0.84 um) brought a
stored one only to 1.15 V within its slot, and 2 bits were wrong at ss_cold, code 0. Fix: the pair
is 1.68 um.

**Drain precharge alone slowed the slicer at ss.** Precharging the pair drains fp and fn on the
clock (1 um PMOS each, in place of the drain equaliser) removed the lost 300 mV decision at 1.5 V at
ss, but the 5 mV decisions then found no output edge within the clock's high phase at 1.2 and
1.5 V, because the pair must first pull the drains down from the supply (slicer bench at ss,
schematic). Not kept. The repair of L5 needs a faster latch with it.

**Slicer offset not found at ss.** The model's offset and aperture came from a ramp of +-4 mV and a
step sweep at 1.2 and 1.5 V common mode. At ss and 1.5 V slicer r alternates from cycle to cycle on
any input within +-8 mV, the memory of review L5, and the step sweep at 1.2 V ended before the
latch's later integration window at ss. Fix: the model takes the offset and aperture at the CTLE's
own output common mode (its operating point at code 0 with DQ at Vref), the ramp spans +-8 mV, the
step sweep reaches 240 ps after the clock, and a band in which the latch decides either way is
reported with its width. The slicer itself is open under L5.

**Slicer kickback into its neighbour (L5, T11).** The pair drains ended each decision near 0 V and
recharged only through the latch, and the PMOS drain equaliser stayed off below about 0.6 V. One
slicer's recovery put up to 7 mV against the other's decision at its clock edge, and 111 of the
kickback run's cycles at ss came out wrong or late (slicer bench, schematic). Fix: PMOS precharge
of both drains, an NMOS drain equaliser on a local inverse of the clock beside the PMOS one, and
cross-coupled 4 um dummies on the drains, with an lvt 16 um tail, a 17/0.15 um pair and output
pull-ups driven from the latch nodes for speed. The kickback at the clock edge is 0.15 to 0.35 mV,
and every cycle of the slicer bench is right at tt, ss and ff.

**Double-tail latch not kept.** A double-tail latch cut the kickback to about 2 mV, but at ss most
decisions at 1.5 V gave no output edge and those at 1.2 V took about 400 ps, because the latch's
start against its preamplifier moved with common mode.

**Matched neutralisers too heavy for the CTLE.** Dummies of half the pair's width (8.5 um) cut the
kickback at the clock edge to 0.1 mV but added 12 fF to each input in evaluation. A 300 mV to 5 mV
step then left about 5 mV unsettled after 250 ps through the CTLE's load at ff, and one decision per
common mode came out wrong. Fix: 4 um dummies.

**Slicer output pull-ups lend the latch a memory.** Pull-ups driven straight from the latch nodes
save a stage. At 5 um a 5 mV decision after a 300 mV one came out wrong at ff. At 3.5 um every cycle
of the slicer bench is right, but the offset ramp switches 2.4 mV (tt) and 4.4 mV (ff) apart going
up and going down, against 1.5 and 0.5 mV with the former buffered outputs. The pull-up size sets
it, and the keeper and the inverters' threshold do not. Open.

**5 mV after an opposite 300 mV decision at ff.** The slicer's pending row said that every 5 mV
decision is right at every corner, which holds for the slicer bench's alternating +-5 mV pattern
only. At ff and 1.43 V common mode, slicer r decided most settled 5 mV decisions wrong when each
followed an opposite 300 mV decision, and so did slicer r on ff devices at 1.71 V and 105 C
(schematic, runs outside the benches, their decks not kept). The large opposite decision deepens
the latch's memory of its own last decision that the pull-ups lend it. No row binds on it, and the
lane's eyes lie far above it. Fix: the pending row states it. The circuit is open, as above.

**Offset search pulled both slicers together.** With one DC input for both slicers, the other
slicer decided on the same input, and its recovery pulled each threshold towards the other's
offset: r and f were correlated at 0.71 over 30 samples, and r's 3 sigma read 12.9 mV instead of
16.1 mV (offset bench, old slicer). Fix: the other slicer decides first on a +-64 mV lead, and the
offset is the mean over both of its decisions.

**Offset of +0.8 mV at ss without mismatch.** The offset bench read the decision 0.33 ns after the
clock edge, when a decision near the threshold had not resolved and q and qb were both low. Fix: it
reads q against qb 1 ns after the edge.

**Offset of -1.2 mV at tt without mismatch, on the repaired slicer.** The offset bench's own test
of symmetric slicers read -1.22 mV for r and f. Each slicer started from the operating point with q
high, and the output pull-ups' memory of its own last decision moved its threshold: with q held
low at the start the search read +1.22 mV, and the other slicer's decision added 1.1 to 1.3 mV
more (offset deck at tt without mismatch, each start state in turn). Fix: both slicers start from
the lead's sign, so each search follows a run of ones or of zeros, and the mean takes both
histories out; it reads 0.000 mV, and the two searches sit 3.56 mV (r) and 3.69 mV (f) apart.

## Logic

**False gate openings in the arm sweep.** An arm step that rises after the preamble has begun opens
the gate on the postamble's 1 ns low. Fix: the sweep takes the first run of steps that open, and the
gate stage confirms the chosen step with four reads that must all open.

**CTLE choice stuck at code 0.** The coarse-tap eye widths tie across many codes, and the first
maximum won. Fix: a tie goes to the code with the widest eye summed over the byte.

**Bench initialisers ran once.** Initialisers on declarations inside a static initial block ran only
at time zero, so the arm-step case wrote only step 0. Fix: ordinary assignments.

**Icarus and packed arrays.** Icarus rejects procedural writes to variable-indexed multi-dimensional
packed arrays. Fix: per-DQ state in generate blocks.

**Stages over the plan's budget (R4).** Reads went out on the 125 MHz clock at least 3 word clocks
apart, where the plan's budget counts 2.75 (a burst and the 14 tCK gap): the CTLE stage took 830
word clocks against 748 and the deskew 782 against 704 (logic bench, model at tt). Fix, partly: each
read carries its tCK within the word clock (rd_phase), the scans place reads 22 tCK apart, arm is
timed from the read's arrival, and the arm sweep tests each step at tCK 0 and 6. The CTLE stage
then took 758 and the deskew 714, because the budget counts 2.75 word clocks for every burst, the
last one included, which leaves nothing for the stage's start or the 10 clocks of the last read's
return. Fix, completed with the deser that counts through seamless bursts: each CTLE code's
discarded burst and its first tap's burst go as a seamless pair, and each deskew code's two bursts
likewise. The stages then took 131, 731 and 508 word clocks, 1,370 in all, on the tt, ss and ff parameters
(logic bench in CI, model).

**C1 misses at the 1 ns shift.** The logic bench's delayed read clock takes each read in the clock
that launched it, so shifts of 1 to 7 ns bring the bursts 7 to 1 ns earlier than shift 0, not later.
At 1 ns pre rises 15.99 ns (tt) and 15.86 ns (ff) after the read leaves, before the earliest arm
step at two word clocks, so no step can open the gate, and the gate's timer plays no part. The plan
sets no read latency that short, so C1 stays in unchanged as a listed miss. The case C1_late delays
the read with the clock, so each shift is a true delay, and passes at every shift on the tt, ss and
ff parameters.

**Gate stage timed out after a sweep step opened on a postamble.** At ff a late sweep step's arm
rose inside its partner read's burst, and that burst's postamble low of 1.08 ns opened the gate past
the 931 ps timer. No strobe followed, so the gate stayed open and the sequencer waited for a quiet
bus until the gate stage timed out at 179 word clocks (C1_late, shifts of 5 to 7 ns). Fix: the
sequencer clears the gates when the sweep's last result is in, with no read in flight.

**Codes changed while open_d was still high.** Codes loaded half a word clock before arm changed
while the last burst's open_d was still high at ss, at the minimum gap with a long lead, and no
125 MHz edge falls between open_d falling and arm rising. Fix: codes change on the edge that raises
arm, and the model's R6 check allows a change at that edge (the gate cannot open before a low of pre
that begins after arm and lasts the timer).

**Seamless pair closed after its first burst.** A read at tCK 2 or 6 leads its burst by 2 ns more
than one at tCK 0 on the same arm step, and its one-word-clock arm fell before the first burst's
ninth fall, so the gate closed (logic bench at ss). Fix: arms of tCK 2 and 6 reads last 1.5 word
clocks.

**False port miss on seamless reads.** The second read of a seamless run sampled the gate's open
after the gate had already closed. Fix: each read samples open in its own window, one and two
clocks after its arm.

**Latency printed one clock high.** The logic bench rounded the clock count twice. Fix: it takes the
whole count.

**Model build of 420 CPU s.** Verilator unrolled the CTLE model's span search into 113 MB of C++.
Fix: the builds cap unrolling.

**make params stopped before its copy.** `signoff sim` exits non-zero when a row is missed, and
the blocks bench misses `slicer_edges` at every corner, so the fitted parameters were never
copied. Fix: the target goes on to the copy, which fails only when the bench wrote no file.

## Model

**The model's eye was closed.** The far-end driver's source is open while it is off, so lone
pulses added up to a long run 28 % short of the real level. Fix: the pulse response keeps the lone
pulse's main lobe, and past 1.5 UI after its peak its tail comes from the long step's difference
over one UI.

**CTLE output too large at idle.** The model gave 202 mV where the transistors gave 143 mV, because
the stage compresses large inputs. Fix: a tanh limit at the CTLE's input, fitted to one burst of
the strobe chain bench.

**A training run cost 33 CPU s.** Modulo indexing sat inside the route's per-sample loop. Fix: a
bit-vector history with mask indexing, 9.4 CPU s.

**DQS crossing paired with the wrong edge.** The fit paired the model's and the transistors' DQS
pad crossings one UI apart. Fix: crossings are paired in order.

**DQ lead past dqs_rx's delay.** The DQ lines looked further ahead than the strobe path's first
block delays. Fix: the strobe lines carry the same look-ahead, and the strobe path's remainder
gives it back.

**Strobe chain bench took the CTLE's crossing before the pad's.** The CTLE's peaking moves its
output's zero crossing up to 3 ps ahead of the pad's. Fix: the search starts half a UI before the
pad crossing.

**Model deser dropped seamless bursts.** The model counted edges past 16 and discarded them without
an assertion, so the second burst of a seamless pair vanished. Fix: the deser counts modulo 16 while
open_d is high, and the gate re-arms its close on every eighth fall, as the circuit does.

**Model parameters typed in.** The pre threshold, dqs_rx's hysteresis, the slicer's offset and
aperture and wclk's width were constants, the deser's setup was clamped at 50 ps, and the gate timer
was the mean latency from pre to open. Fix: each comes from its bench at the corner, and the fit
stops on a missing figure. At tt (schematic, dqs_rx and slicer benches) pre switches at -130.6 mV
and -99.3 mV against the typed -150 mV, dqs's hysteresis is 10.7 mV against 5 mV, and the
aperture is up to 36.5 ps against 20 ps.

**Model assertions that could not fire or did not stop.** The slicer compared its own decision
instant (at most 26 ps) with 170 ps, its queue never filled, dqs_rx counted late edges unchecked,
and a `$error` in Icarus prints and exits 0. Fix: `$fatal` in every check, and each check has a
case that fires it.

## Board models

**AMI bench missing the CTLE's neighbours.** The bench's cell list held only the CTLE, so its deck
had no bias or slicers. Fix: the bench's cells are the CTLE, the bias and the slicer.

**AMI_Init argument order.** The parameters-out and memory-handle arguments were swapped, and
GetWave crashed on a divide error. Fix: the order of the IBIS specification.

**Slow convolution in the AMI bench.** Convolving 25,601-sample responses in numpy ran for minutes.
Fix: an FFT convolution.

**Negative fitted CTLE delay.** The fitted delay is negative at every code and corner (-5.6 to
-12.6 ps), which a causal filter cannot read ahead. Fix: the AMI model extrapolates along the
output's slope by that amount.

**AMI step error after the slicer's repair.** The repaired slicer loads the CTLE more, and with
the parameters fitted on the old slicer the AMI step error rose from 4.0 to 12.6 % at tt (ami
bench, extracted CTLE). Fix: the parameters are refitted, and the AMI header regenerated, with
every change to the CTLE's load. The bench refuses a header older than the parameters.

**AMI step error quoted without its load.** The README and datasheet gave the AMI step error
against the extracted CTLE and named no load. The blocks bench fits the model, and the ami bench
measures it, on the CTLE loaded by its two slicers and 10 fF of wire on each output, where the lane
puts 3 fF. Against the CTLE on the lane's load the same model's step error is larger, though still
within the specification's 20 % (runs outside the benches). Fix: both results rows and the
datasheet's AMI model section name the load.

**Slow DC sweeps in the IBIS bench.** Under the kit's start-up settings each sweep point took about
100 Newton iterations while the CTLE or the DQS receiver was active, so the ff corner took 11 to 12
minutes. The strobe pins are held at their preamble levels, which cut the iterations by about 15 %,
and the bench is given 30 minutes.

**IBIS curves lost between corners.** `signoff sim` empties its folder on each run, so the
generator lost the tt and ss curves before writing the file. Fix: the generator keeps each
corner's curves in `build/ibis/` and parses the new file before it writes it.

## Logic flow

**The logic missed 125 MHz.** Each decision over many lanes was taken in one clock. The
sequencer's CTLE choice (run count, increment, three-way maximum, the minimum and sum over eight DQ
and the compare with the best so far) took about 24 ns at the slow corner with estimated
parasitics, and the time-out compare, the deskew ends, the PRBS7 error count, the FIFOs' read into
dfi_rddata_valid and the CTLE best failed for the same reason (flow bench, stopped before detailed
routing). Fix: each is a registered tree that takes a clock more. The CTLE best is kept at the last
tap, the byte's worst and total are formed bit by bit over two clocks and then compared, the
time-out compares its count against a limit registered at the stage start, each lane's wrong bits
are counted by two full-adder trees, registered and added a clock later, and a FIFO is ready when
the synchronised Gray write pointer differs from the read pointer, with a registered read. The
stages stay within their budgets of 200, 748 and 704 word clocks (the README gives the logic
bench's figures).

**Adders as ripple chains of full adders.** The flow's synthesis maps every adder and magnitude
compare onto the kit's full-adder cells in a ripple chain, about 1 ns a bit at slow, so a 16-bit
count or compare missed the 8 ns clock on its own. Fix: counters only as wide as their counts,
longer ones counted in halves with the carry registered (the stage's clock count, the error total),
compares without a subtractor, and the error total's saturation kept as a register set with the
carry, where decoding it from the upper bits shared the incrementer's chain (4.8 ns).

**Reset released through a buffer chain.** The resizer built a series chain of eleven buf_16 from
the one reset synchroniser, so recovery at the falling-edge registers failed by 2.8 ns at slow.
Fix: data registers (FIFO memory, read data, histories, the DQ codes) have no reset, each module
releases its control registers through its own two-register synchroniser, registers on the falling
edge take a release retimed on that edge, and `set_max_fanout 16` makes the buffering a tree.

**Synchronisers merged.** Synthesis found the modules' reset synchronisers alike and merged them
into one, which drove the whole reset net again (2,746 pins). Fix: the synchroniser's registers
carry `keep`.

**Reset values loaded as synchronous resets.** Where a register took its reset value through its
own write logic, synthesis turned the load into a flip-flop with synchronous reset and a
multiplexer each, 129 cells more. Fix: while reset is asserted each DQ code loads its reset value
through the byte's write bus, which trained and forced codes share; the clock must run during reset
or in the two edges after its release.

**Code choices merged back.** The sequencer chose each byte's delay codes with one register and
fanned it out to 80 multiplexers, so the codes settled about 1 ns behind arm at slow. Copies of the
register for each DQ, marked `keep` on their declarations, were merged again by synthesis, which
keeps the wires and buffers them from one register. Fix: `keep` belongs on the `always_ff` blocks;
the copies then went with the output registers below.

**Controls timed against the next rising edge.** arm and the codes leave on whichever edge raises
arm, and as ordinary outputs 2.4 ns before the next rising edge, those launched on the falling edge
had half a period less and failed by 1.05 ns at slow. Fix: the controls are bounded to 2.4 ns from
their registers' clock pins; the byte's choice between the rising and falling copies, which changes
no code at the edge that raises arm, to 6.4 ns; the register codes, which change only with no read
in flight, to 10.4 ns.

**Codes settling after the gate can open.** A code must settle before the gate can open, a timer
after arm. With each DQ's code taken from the scan and the registers through two multiplexers, the
codes settled 1.55 ns behind arm at slow, longer than the gate's shortest timer at ss, and
setup to the 2.4 ns bound failed by up to 0.2 ns; a bound of 2.0 ns failed by 0.58 ns at global
routing (flow bench, outside CI). Fix: each DQ holds its delay code and skip in a rising and a
falling output register, which take the scan's next code or the register code, so a code leaves
its register through one multiplexer, as arm leaves its own through one gate. The flow bench prints
how far the codes settle behind arm at each corner.

**Register read-back late.** The read-back of the codes and the error counts hung on one decoded
word, fanned out through two buffers to 48 multiplexers, and tphy_rdlat reached the read-back
through an incrementer: prdata was 0.37 ns late at slow after routing, and 0.31 ns at global routing
in another run; with tphy_rdlat from a register and kept copies of the decoded word for the code
and the error words, still 0.10 ns (flow bench, outside CI). Fix: reads take one wait state, and
the read word leaves from a register loaded in the first access clock; the copies went again.
The register's input then missed its clock by 0.02 ns at slow, through the 2-bit block address
fanned out by weak buffers into a four-way multiplexer (flow bench, outside CI). Fix: the block
decoded one-hot into a register, and the read word an AND-OR of the blocks' words.

**PRBS7 check in one clock.** A 16-bit popcount in one clock missed by 3.2 ns, the FIFOs' read_all
was folded into the adders as a carry-in, the port's shortfall ran a 4.5 ns ripple and a read
register enabled by read_all loaded 256 flip-flops. Fix: the counts as above, dfi_rddata as the
FIFO's registered word ANDed with valid, and the port's shortfall kept in a register.

**Training bench lost a source.** When each module took its own reset synchroniser, the training
build's file list in `dolmen/train.py` lacked `dolmen_reset_sync.sv`. Fix: the list names it.

**wclk inputs on 45 ps of setup.** The deser shows d[7:0] and half from 45 ps before wclk, which
leaves no room for the gear's input logic unless the wclk tree adds delay. Three delay cells at
each wclk root give 2.55 ns at slow and about 1 ns at fast, and the worst wclk path reached
-0.41 ns, because an input buffer drove 22 loads. Fix: the gear's registers have no reset and its
input logic is leaner; the README gives the deser inputs' slack from the CI run's flow bench.

**Metal 1 shorts in detailed routing.** On the 25,325-cell logic, detailed routing still had 5,092
violations after three passes, mostly metal 1 shorts and spacing, where a global route showed no
overflow. A run with two changes routed the same logic to no violation: the core margin widened
from 1 to 4 um, as with the default the grid's last met4 strap lay at the core edge and its met3
vias sat within spacing of the met3 side pins, and the delay cells kept out of repair, as the
resizer had placed clkdlybuf4s15_1 for port and fan-out buffers (about 1 ns each at slow) and could
not size them up. The runs did not separate which change cleared the metal 1 shorts.

**Antenna repair after detailed routing.** The flow repairs antennas on the global routes, and
after detailed routing 6 to 14 nets still break the rule; each of the router's further repairs
takes a new pin access and another route of the changed nets, about 10 CPU minutes each. With a
second repair of the global routes against 70 % of each ratio, 6 and 14 nets were left in two
runs, and with diodes alone in that repair, no jumpers, 11 (flow bench, outside CI). No run without
that repair was made. Not fixed.

**Flow too long for CI.** The logic synthesised to 25,325 cells with 4,427 flip-flops, and the flow
ran past 80 minutes. Fix: the logic above; the README gives its cells and the flow's time from
the CI run's flow bench.

## Error-rate estimate

**Strobe noise deck slow at ff.** At -40 C no operating point of the strobe path converges by plain
Newton, and each of the deck's 34 falls back to gmin stepping (about 30 s each, 1,040 CPU s in
all, against about 100 s at tt). A `.dc` sweep fails the same way at every point. Skipping the
steppings sends a point to the transient start (11 s), and a search with fewer points is still to
be made. Open.
