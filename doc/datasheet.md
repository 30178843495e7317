# Dolmen-Read datasheet

Dolmen-Read is the read path of an LPDDR-style memory interface in SKY130. It receives sixteen DQ
at 2 Gb/s each on a forwarded differential strobe (DQS_t, DQS_c) from a memory die on the same
organic package, and returns trained 16-bit words per DQ to a memory controller through the
read-data signals of DFI at 125 MHz. Each DQ has its own pad, termination, CTLE, two StrongARM
slicers, strobe delay and 1:8 deserialiser. Each byte has its strobe receiver and gate. The logic
trains the gate, the CTLE code and every bit's strobe delay by itself and keeps a PRBS7 checker
for margin checks in the field.

The IP is delivered as transistor-level SPICE subcircuits (one block a file in `blocks/`), the
drawn CTLE, synthesisable SystemVerilog (`rtl/`), a real-number model of the analog slice
(`model/`), an IBIS receiver model (`ibis/dolmen_rd.ibs`) and a C++ AMI model of the CTLE
(`ami/`).

## Block diagram

```
far-end POD driver -- route (6, 8 or 25 dB) -- pad, ESD
  DQ   pad -> esd, term -> ctle (DQ against Vref) -> slicer r (ck)  -> deser 1:8 -> d[7:0], half, wclk
                                                  -> slicer f (ckb) ->    (open_d, skip s)
  DQS  pads -> esd, term -> dqs_rx -> dqs_gate -> strobe wire (one per byte, to eight DQ)
                                strobe, open -> strobe_dly (one per DQ) -> ck, ckb, open_d
  bias -> ctle, dqs_rx
  logic, per DQ:  wclk, half -> gear -> four-word FIFO -> 16-bit word on the 125 MHz clock
  logic, x16:     DFI read port, registers, training sequencer with time-outs, PRBS7 generator and checker
```

The strobe is received once per byte and gated so that only the burst's own edges reach the
delay lines. Each DQ delays the gated strobe by its own trained code (128 steps of about 19 ps at
tt) and samples its CTLE output on both strobe edges, slicer r on the rising edge of ck and slicer
f on the rising edge of ckb. The deserialiser counts strobe edges through the burst and hands two
8-bit groups per 16-bit burst to the logic on its own 250 MHz word clock, wclk. The logic joins the
groups, crosses them into the 125 MHz domain through a four-word FIFO per DQ, and reads all
sixteen FIFOs together.

## Blocks

| Block | Ports | Circuit |
|---|---|---|
| esd | pad vddq vss | Drain junctions of an off PMOS in the VDDQ well and an off NMOS, 70 fF at tt |
| term | pad vddq vdd vss t0 t1 t2 t3 | Fifteen poly and lvt PMOS legs in binary groups; the bench's calibration picks the code nearest 40 ohm |
| bias | vdd vss pd nb | Beta multiplier; a unit nfet_01v8 W=2 L=1 at nb carries about 20 uA |
| ctle | in vref outp outn vdd vss nb c0 c1 c2 c3 | lvt PMOS followers on DQ and Vref, lvt pair with split tails, a base resistor and four binary poly legs whose lvt switches close onto sn, peaking banks behind a mid-band branch, shelf branches, poly loads. Drawn (`layout/ctle.py`) |
| dqs_rx | dqs_t dqs_c vdd vss nb pd dqs dqs_b pre | Peaked lvt pair, two mirror-image comparators with lvt mirrors, per output a driver with an lvt pull-up and an lvt follower from its own comparator, a weak cross-coupled pair, a separate comparator for pre |
| dqs_gate | dqs dqs_b pre arm clr vdd vss strobe strobe_b open | RC timer that runs only while the gate is ready, an lvt detector and a NOR latch that drive the strobe gate and the open wire, ready latch, Johnson counter of falling edges held in reset while closed |
| strobe_dly | in open ck ckb open_d vdd vss d0 ... d6 | An input inverter at mid-rail, a sixteen-cell NAND turn-back line (code 0 passes two nands), fine steps as switched gate capacitors split between the inverter's output and an inverter after the line, a fixed-slope inverter, ck and ckb split, open_d through a copy of the line with a fall stretcher |
| slicer | inp inn clk vdd vss q qb | StrongARM with an lvt input pair and a NAND latch behind inverters |
| deser | qr qf ck ckb open_d s0 s1 d0 ... d7 half wclk vdd vss | 356 devices. ck and ckb swapped by pass gates for an odd skip, an eight-latch Johnson ring of 16 states held while open_d is low and released after the skip's edges, two banks of eight dynamic capture latches, static output latches loaded by a short RC pulse, half, and wclk five gates after the load |

The deser's s1 s0 is the skip count s = 2 - j, where j is the slip: bit k is sampled by strobe
edge k - j, counting the preamble's toggling edges as -2 and -1. The lane hangs on the strobe wire
the inputs of the other seven delay lines, on the open wire the open inputs of the other seven,
and on Vref the input followers of the other fifteen CTLEs, each with 100 um of wire where it has
one.

## Pins

| Pin | Direction | Function |
|---|---|---|
| DQ0 to DQ15 | in | Data, POD to VDDQ, terminated on die |
| DQS_t, DQS_c (per byte) | in | Forwarded differential read strobe, terminated on die |
| VREF | in | DQ reference, shared by the sixteen CTLEs (0.9 V at VDDQ 1.2 V) |
| VDDQ | supply | 1.2 V, the termination and the far-end supply |
| VDD | supply | 1.8 V core supply |
| VSS | supply | Ground |

The logic's ports are listed with the read port below.

## Operating conditions

| Condition | Value |
|---|---|
| Data rate | 2 Gb/s per DQ (tCK 1 ns, UI 500 ps) |
| VDD | 1.8 V +-5 % |
| VDDQ | 1.2 V +-5 % |
| Junction temperature | -40 to 105 C |
| Logic clock | 125 MHz, one word clock per 8 tCK |
| Route | Up to 8 dB of loss at 1 GHz on the package's fine lines, with 200 fF at each end for pad and ESD |
| Termination | 40 ohm to VDDQ on DQ, DQS_t and DQS_c, calibrated in 16 codes |
| Reads | Bursts of 16, gapped by at least 14 tCK from data end to data start, or seamless 8 tCK apart |
| Read preamble | 2 tCK of static low, then one toggling tCK, and a 0.5 tCK postamble |

The three sign-off corners are tt (1.8 V, 25 C, VDDQ 1.2 V), ss (1.71 V, 105 C, resistors and
capacitors high, VDDQ 1.14 V) and ff (1.89 V, -40 C, resistors and capacitors low, VDDQ 1.26 V).

## DFI read port

The controller issues the read command to the memory itself and raises one bit of
`dfi_rddata_en` for one clock per burst, bit p for a burst whose data starts at tCK 2p of that
clock. The gates arm from the latency that training found and from the phase, and the sixteen
words come back on `dfi_rddata` with `dfi_rddata_valid` high within `tphy_rdlat` clocks of the
enable. `tphy_rdlat` is the trained latency plus one clock, because the strobe's drift after
training can move a word across a clock edge. It reads 31 until training has set it.

The bursts in flight are counted. A burst that has not reached all sixteen FIFOs by its bound, or
whose gate did not open, is flagged in STATUS and returned without valid, and the FIFOs are emptied
once no read is in flight. While training runs the sequencer owns the reads, and an enable is
refused and flagged.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | 125 MHz clock, reset (low, asynchronous) |
| psel, penable, pwrite, paddr, pwdata | in | APB3 | Register access |
| prdata, pready, pslverr | out | APB3 | Register access |
| dfi_rddata_en | in | 4 | One read burst, bit p at tCK 2p of this clock |
| dfi_rddata, dfi_rddata_valid | out | 16 x 16, 1 | The burst's sixteen words and their strobe |
| tphy_rdlat | out | 6 | Bound on the clocks from the enable to valid |
| rd, rd_word, rd_phase | out | 1, 16, 3 | Every read, the port's or the sequencer's, with the PRBS7 word of a training read and its tCK. The controller must send the sequencer's reads to the memory while training runs |
| irq | out | 1 | Training done or timed out |
| arm, clr, open | out, out, in | 2 each | Per byte, to and from dqs_gate |
| ctle_code | out | 2 x 4 | Per byte |
| dly_code, skip | out | 16 x 7, 16 x 2 | Per DQ, to strobe_dly and the deser |
| d, half, wclk | in | 16 x 8, 16, 16 | Per DQ, from the deser |
| term_code, pd | out | 4, 1 | Termination code and bias power-down |

## Registers

| Address | Register | Contents |
|---|---|---|
| 0x00 | CTRL | bit 3 force codes, bit 4 pd, bits 11:8 term_code |
| 0x04 | STATUS | bit 0 busy (also while a start waits for reads to finish), bit 1 done, bit 2 time-out, bits 5:4 time-out stage (1 gate, 2 CTLE, 3 deskew), bit 6 FIFO overflow, bit 7 check done, bit 8 read missed its bound, bit 9 read refused during training; bits 6, 8 and 9 clear by writing 1 |
| 0x08, 0x0C, 0x10 | TIMEOUT_GATE, TIMEOUT_CTLE, TIMEOUT_DESKEW | Time-outs in word clocks, 1.25 times each stage's computed length at reset |
| 0x14, 0x18, 0x1C | WC_GATE, WC_CTLE, WC_DESKEW | Word clocks that each stage of the last training used |
| 0x20 | CTLE_CODES | Trained or forced CTLE code per byte |
| 0x24 | ARM_DELAY | Trained or forced arm delay per byte, in half word clocks; the gates take at most 28, and a larger forced delay acts as 28 |
| 0x28 | CHECK_BURSTS | Bursts in a free-running check |
| 0x2C | TPHY_RDLAT | The port's latency bound |
| 0x30 | COMMAND | bit 0 train, bit 1 re-centre (deskew alone), bit 2 check; each clears itself, and a write changes no other field |
| 0x40 + 4 i | DQ_CODES | Delay code (bits 6:0) and skip (bits 9:8) of DQ i |
| 0x80 + 4 i | ERRORS | Errors of DQ i in the last check |
| 0xC0 | BITS_CHECKED | Bits checked per DQ in the last check |

Every read takes one wait state: pready is low in its first access clock and high in the second,
with prdata from a register. With force codes set, a write to CTLE_CODES or DQ_CODES holds pready
low until training is idle and no read, arm or open gate has been seen for 48 clocks, so that a
forced code never changes under a burst. DQ_CODES and the error counts have no reset of their own: they take their reset values
on clock edges while the internal reset is held, which lasts two clock edges after rst_n rises.

With force codes set, the codes written to CTLE_CODES, ARM_DELAY and DQ_CODES are used as they
are, and training is not needed.

## Reads

A gapped read is one burst of 16 bits with its preamble (2 tCK of static low, DQS_t low and DQS_c
high, then one toggling tCK) and a 0.5 tCK postamble. The gate needs the whole static low. With
1 tCK of it the gate fails, never opening at ss and opening too late for edge -2 at tt. The gate
opens on the preamble's driven low, passes the burst's edges and closes by itself on the ninth
falling edge after the last one, so the postamble never reaches the delay lines. Reads may follow
each other from 14 tCK after the end of one burst's data.

A seamless read follows the previous burst 8 tCK after its start, with no preamble and the strobe
toggling straight on. The logic keeps arm high through a seamless run, the gate stays open, and
the deser's count wraps through the bursts while wclk keeps its 4 ns rhythm. Every read of a
seamless run needs its own bit of `dfi_rddata_en`.

## Training

Write 1 to COMMAND bit 0 after reset, with the termination code set and the memory sending its
PRBS7 training pattern on reads. Training runs three stages in turn, each only when no read is in
flight and the last word is out:

| Stage | What it does | Budget, word clocks | Time-out at reset |
|---|---|---|---|
| Gate | Sweeps arm until bursts open both gates, then confirms the step with four reads | 200 | 1.25 times its length |
| CTLE | Scans the 16 codes across the 16 coarse delay taps, one burst each, and keeps the code with the widest worst-bit eye | 748 | 1.25 times its length |
| Deskew | Sweeps all 128 delay codes of every DQ at once, two bursts each, compares each word with the sent one shifted by -1, 0 and +1 bits, and centres every DQ on its eye with its slip | 704 | 1.25 times its length |

The whole training stays within 1,652 word clocks (13.2 us); the README gives what each stage
took in the logic bench. A stage that runs past its time-out, or finds no eye on some bit or byte, ends training with its stage in STATUS, raises irq, cancels every
read in flight and empties the FIFOs once the bus has been quiet for 3 clocks. A missing preamble
ends training in the gate stage's time-out, and a 25 dB route in the CTLE stage's.

Each DQ's trained strobe delay code against the skew of its bits, from one training run on the
model's tt parameters with the sixteen DQ spread over 1 UI (`make training_plot`). The deskew
stage centres each DQ on the eye that its sweep finds, so some DQ behind the strobe land on a
shorter code with a skip of one bit:

![Trained delay codes at tt](plots/training_tt.png)

Codes change on the clock edge that raises arm, never while a gate is open. Writing 1 to COMMAND
bit 2 runs a free-running check of CHECK_BURSTS bursts and leaves each DQ's errors in ERRORS.

## Strobe drift and re-centring

The strobe reaches the slicers through dqs_rx, the gate and the strobe delay, while the data
reaches them through the CTLE alone, so the strobe lags its data by about 1.1 UI at tt and the lag
moves with supply and temperature after training. At tt the blocks bench measured -47 ps for VDD
5 % high, +51 ps for VDD 5 % low and +20 ps from 25 to 105 C (strobe chain runs, extracted CTLE).
The timing budget keeps 130 ps either side of the trained instant and does not include this drift.
Write 1 to COMMAND bit 1 to re-centre after a supply change, or after the die temperature has moved
by more than about 40 C since training. The re-centre runs the deskew stage alone (within 704 word clocks,
5.6 us) and waits for port reads in flight to finish.

## Real-number model

The real-number model in `model/` stands for the whole analog slice at full 16-bit width and for
the far-end memory, and runs with the logic in Verilator on a sample clock of 32 samples per UI.
Each DQ's bits pass through its route's pulse response, the CTLE's fitted poles and zeros at its
code, and the slicers' offset and aperture, sampled at instants interpolated between samples. The
strobe passes dqs_rx, the gate and the strobe delay's 128-code table, with the insertion and the DQ
path's delay from the strobe chain bench, and the deser counts, skips and groups its edges as the
transistors do, counting modulo 16 through seamless bursts. Fatal assertions stop the run on an
input beyond the CTLE's fitted span, a gate opening unarmed, a close with arm low inside an
unbroken strobe, an edge the deser leaves uncounted, a decision that settles after the deser takes
it, a code change while a gate is open or armed (R6), and reads too close together. Each has a case
in `tests/test_model_assertions.py` that fires it.

`bench/run.py` fits the parameters at its corner from the block benches and writes them as
`CORNER.svh`. Every parameter is a bench figure at that corner: the CTLE on magnitude and phase for
every code, the routes' pulse and step responses, the strobe delay table, the strobe chain's timing,
pre's threshold and dqs_rx's hysteresis from a sweep of its input, the gate's timer from the
shortest low of pre that opens it and its opening latency from pre to open, the slicer's offset and
aperture from a ramp and a step sweep and its clock to output, and wclk's width and the deser's
setup and delay from the deser bench. The fit stops, naming the figure and its bench, when one is
missing. The copies in `model/params/` are generated by
`make params` and say so. The committed `tt.svh`, `ss.svh` and `ff.svh` were fitted by
`make params` (the blocks bench under `signoff sim`, with the CTLE extracted) on the circuits of
this commit, and the logic bench runs on all three. The blocks and lane benches fit their own at
every run.
`model/budget.py` holds the link and energy budget as equations.

## CTLE layout

The CTLE is drawn by `layout/ctle.py`, a klayout.db script run by `make layout`, which writes
`build/layout/ctle.gds` and the picture `doc/plots/ctle_layout.png`. Its devices are drawn from the
kit's layers, the lvt ones with the lvt implant. The input pair is common centroid with dummies in
a guard ring, the tails are common centroid in two-finger units with end dummies, the followers
and the bias devices are mirrored about the axis, and the MIM capacitors stand in mirrored columns
either side of it. Every port is labelled on metal 2 in the top cell, with sp beside them.

`signoff/ctle.toml` (kind analog) checks the drawn CTLE alone: DRC in the kit's KLayout deck and in
Magic's full rules, LVS with netgen, and the top-code gain at 1 GHz over DC on the extracted
netlist (`bench/ctle_extracted.sp`, loaded by the two slicers, one evaluating). In
`signoff/dolmen.toml` the CTLE has its layout key, so the blocks and lane benches simulate the
extracted CTLE (capacitance only) at every corner. A planted layout fault
(`tests/faults/ctle_open_sn_riser.patch`, a riser cut one channel short) must fail LVS.

| Figure | Result |
|---|---|
| DRC, KLayout and Magic | 0 and 0 |
| LVS | 58 devices and 11 ports match |
| Area | 4,317 um2 (59.1 by 73.0 um) |
| Wiring capacitance | 391 fF, 8.7 fF on outp and 10.2 fF on outn |
| Planted fault | caught by LVS |

These come from `signoff run signoff/ctle.toml` on the circuits of this commit, outside CI.

| Corner | Code 0 peaking, extracted / schematic | Code 15 peaking, extracted / schematic | Output pole, extracted / schematic |
|---|---|---|---|
| tt | 0.63 / 0.54 dB | 8.34 / 8.57 dB | 1.20 / 1.37 GHz |
| ss | 0.23 / 0.36 dB | 7.14 / 7.45 dB | 0.98 / 1.11 GHz |
| ff | 0.71 / 0.49 dB | 9.02 / 9.07 dB | 1.46 / 1.68 GHz |

The schematic column is the CTLE bench on the netlist before its estimated wire loads were removed,
and the extracted one the same bench with the extracted CTLE in its place, outside CI.

## Crossed corners

Each block's shortest bench was run once at the crossed corners: slow and cold (`ss_cold`: ss,
1.71 V, -40 C, R and C high), fast and hot at low supply (`ff_hot`: ff, 1.71 V, 105 C, R and C
low), and the passives against the transistors (`ss_rclow`: ss, 1.71 V, 105 C, R and C low;
`ff_rchigh`: ff, 1.89 V, -40 C, R and C high). VDDQ is 1.14 V at 1.71 V and 1.26 V at 1.89 V. All
are schematic runs of the block benches named.

| Bench | ss_cold | ff_hot | ss_rclow | ff_rchigh |
|---|---|---|---|---|
| channel: far-end pulse swing, width error | 148 %, +2 ps | 150 %, +6 ps | 149 %, +14 ps | 150 %, -18 ps |
| channel: driver on-resistance | 44.1 ohm | 36.2 ohm | 36.3 ohm | 43.5 ohm |
| esd: capacitance | 74.6 fF | 66.0 fF | 80.2 fF | 60.1 fF |
| term: calibrated code and resistance | 13, 39.3 ohm | 10, 41.5 ohm | 11, 41.3 ohm | 11, 40.3 ohm |
| bias: gm R against tt | 1.04 | 0.93 | 0.90 | 1.08 |
| ctle: code 0 and top-code peaking, output common mode | 0.22, 8.12 dB, 1.27 V | 0.49, 7.72 dB, 1.30 V | 0.52, 7.98 dB, 1.28 V | 0.51, 8.59 dB, 1.42 V |
| ctle: compression at 1 GHz, pin current, output pole | 0.57 dB, 0, 1.17 GHz | 0.15 dB, 0, 1.59 GHz | 0.21 dB, 0, 1.63 GHz | 0.32 dB, 0, 1.15 GHz |
| dqs_rx: edges, delay, pre's lead | 18, 192 ps, 1.84 ns | 18, 127 ps, 1.95 ns | 18, 174 ps, 1.92 ns | 18, 133 ps, 1.93 ns |
| dqs_rx: duty-cycle distortion (dqs, dqs_b), current | 19.7, 22.4 ps, 1.03 mA | 8.8, 7.9 ps, 1.93 mA | 5.0, 4.4 ps, 1.82 mA | 12.3, 15.8 ps, 1.45 mA |
| dqs_gate: edges (A, B, seamless), shortest opening low, margin before edge -2 | 18, 18, 34, 1.27 tCK, 0.26 ns | 18, 18, 34, 0.90 tCK, 0.80 ns | 18, 18, 34, 0.86 tCK, 0.75 ns | 18, 18, 34, 1.29 tCK, 0.43 ns |
| strobe_dly: code 0, code 127 | 396, 2854 ps | 290, 2154 ps | 397, 2945 ps | 227, 1726 ps |
| strobe_dly: ck against ckb, worst over the 128 codes | 12.1 ps | 11.4 ps | codes 0 to 7 as at ss | codes 0 to 7 as at ff |
| strobe_dly: ck's own duty cycle, worst over the codes | 17.3 ps | 7.5 ps | | |
| strobe chain: lag at code 0 | 1.24 UI | 0.94 UI | 1.50 UI | 0.72 UI |
| deser: bits wrong, setup and hold against wclk | 0, 2.8 and 3610 ps | 0, 59 and 3721 ps (code 0) | | |
| slicer: cycles without a right output edge | 5 mV cycles at 1.5 V | 5 mV cycles at 1.2 V | 300 mV cycle at 1.5 V | 5 mV cycles at 1.2 V |

Every block still works at the crossed corners, and every row the block benches hold stays met
there. These budgets of the plan are missed there: dqs_rx's duty-cycle distortion at ss_cold and
ff_rchigh (10 ps), ck's own duty cycle at ss_cold (15 ps), the strobe lag of 1.50 UI at ss_rclow
(1.5 UI), which the fixed-slope stage before the split lengthened by about 0.2 UI, and the CTLE's
switch on-resistance over the corners (20 %); each stands in `signoff/pending`. ck against ckb now
holds its 15 ps at every corner. The slicer's 5 mV decisions fail at every crossed corner in
these runs (L5), which also stands in `signoff/pending`. The
strobe_dly rows come from its sweep at ss_cold and ff_hot; at ss_rclow and ff_rchigh codes 0 to 7
matched ss and ff to 0.0 ps, because the sweep's deck holds no kit resistor or capacitor, and the
other codes were not run there. The strobe chain's lag at ss_rclow and the deser at ss_cold are
runs on the circuits of this commit; the lag at the other crossed corners and the rows of the
other blocks come from earlier runs on the strobe path before the split and the gate's repair.
All are schematic runs.

## Results

These figures come from one clean-clone run of `.ci/run` on this release,
in its `signoff run signoff/dolmen.toml`. The lane runs one DQ with its byte's strobe path
through the 6 dB route on the codes that the logic trained on the model, for 128 bits in
seamless pairs. The CTLE comes from its extracted layout in the lane, blocks, ibis and ami
benches, and every other block from its schematic with estimated wire loads. The error rate comes
from the model, with noise and jitter from `.noise` runs of the schematics.

| Figure | tt | ss | ff | Limit | Bench, source |
|---|---|---|---|---|---|
| PRBS7 errors | 0 of 128 | 0 of 128 | 0 of 128 | 0 | lane, extracted CTLE |
| Eye height, width at the slicer input | 256 mV, 0.87 UI | 232 mV, 0.77 UI | 255 mV, 0.93 UI | 80 mV, 0.5 UI at ss | lane, extracted CTLE |
| Trained sampling instant from the eye's centre | -8.6 ps | -6.4 ps | +13.9 ps | 60 ps | lane, codes from the model |
| Energy from VDD per bit | 5.5 pJ | 4.9 pJ | 6.4 pJ | 14 pJ at tt | lane, extracted CTLE |
| Termination power from VDDQ | 17.9 mW | 15.0 mW | 21.1 mW | | lane, extracted CTLE |
| Model's eye height against the transistors | 12.2 % | 9.9 % | 10.3 % | 20 % | lane, model |
| CTLE top-code gain at 1 GHz over DC | 8.01 dB | 6.74 dB | 8.76 dB | 4.5 dB at ss | blocks, extracted CTLE |
| Termination at the calibrated code | 40.2 ohm | 41.5 ohm | 40.0 ohm | 36 to 44 ohm | blocks, schematic |
| Strobe delay range, largest step | 1,924 ps, 18.4 ps | 2,544 ps, 24.6 ps | 1,496 ps, 19.4 ps | 750 ps at ff, 40 ps at ss | blocks, schematic |
| Slicer clock to q on 5 mV | 155 ps | 206 ps | 152 ps | | blocks, schematic |
| Training over 1 UI of skew | 1,394 word clocks, 16 bits | 1,394, 16 | 1,394, 16 | 4,000, all 16 | blocks, model and RTL |
| Error rate on the 8 dB route, log10 | -623 | -403 | -1,291 | -12 | blocks, model |
| Eye width at 1e-12, and with a 15 mV offset | 0.59, 0.45 UI | 0.44, 0.27 UI | 0.68, 0.63 UI | | blocks, model |
| AMI step error, worst code | 3.65 % | 3.62 % | 4.77 % | 20 % | ami, AMI model against the extracted CTLE with two slicers and 10 fF of wire on each output |
| IBIS file against a fresh run | 0.0018 % | 0.0015 % | 0.0012 % | 5 % | ibis |
| Slicer offset, 3 sigma over 30 samples (r, f) | 15.2, 16.8 mV | | | none | offset, schematic |

The route loss of the 6, 8 and 25 dB routes (`bench/plot_channel.py`, schematic RLGC ladders at
tt), and the lane's eye at tt from the lane bench of the same CI run, extracted CTLE, on the trained
codes:

![Route loss](plots/channel_loss.png)

![Eye at the slicer input at tt](plots/eye_tt.png)

The logic goes through the kit's stock OpenROAD flow (`make flow`, and the flow bench in CI): it
meets 125 MHz at the slow and fast corners after routing, with no routing, antenna or KLayout
violation. The README gives its cells, slack and run time from the CI run.

## IBIS model

The receiver's IBIS model is `ibis/dolmen_rd.ibs` (IBIS 6.0, component `dolmen_rd`). Pins DQ0 to
DQ15 use the model selector `dq_rx`, and DQS_t and DQS_c have their own selectors (`dqs_t_rx`,
`dqs_c_rx`), because the strobe receiver loads its pins differently from the CTLE and DQS_c also
carries the preamble detector's 92 kohm divider to VSS. Each selector offers the input with the
termination off, listed first and the default, and with the termination on at its calibrated code,
about 40 ohm to VDDQ. Select the `_odt` model to simulate reads, because the termination is on
while data arrives.

Typ, min and max are the tt, ss and ff corners, with VDDQ at 1.2, 1.14 and 1.26 V. C_comp under
`[Model]` is ordered by size, as IBIS requires, and `[C Comp Corner]` gives each corner's own value,
which a simulator that reads IBIS 6.0 uses. C_comp is taken from the pad's AC current at 1 GHz,
and the clamp tables span -1.28 to 2.56 V. The POWER Clamp table holds the current into VDDQ,
with the termination's, against VDDQ less the pad voltage, and the GND Clamp the rest of the pad
current. The package is not modelled, so add your own between the ball and the pad. Vref is not a
pin of the model, and Vinl and Vinh lie 64 mV either side of 0.75 VDDQ.

`make ibis` writes the file from the sign-off's own `ibis` bench at tt, ss and ff, with the CTLE
extracted from its layout. In CI the bench runs the same sweeps again at each corner and compares
them with the shipped file.

| Corner | C_comp DQ, DQS_t, DQS_c, termination off | C_comp DQ, termination on | GND clamp at -1 V | POWER clamp at VDDQ + 1 V |
|---|---|---|---|---|
| tt | 449, 440, 440 fF | 274 fF | -5.82 mA | 5.74 mA |
| ss | 495, 481, 483 fF | 276 fF | -8.14 mA | 10.06 mA |
| ff | 404, 398, 397 fF | 266 fF | -4.23 mA | 3.48 mA |

These are the generator's runs of the ibis bench (extracted CTLE, every other block schematic),
with the termination off for the clamp currents, which are positive into the pin.

## AMI model

The AMI model of the CTLE is `ami/dolmen_ctle.cpp` with its parameter file `ami/dolmen_ctle.ami`.
Build it with `make -C ami`, which writes `dolmen_ctle.so` with g++. Set two parameters:

| Parameter | Values | Meaning |
|---|---|---|
| corner | tt, ss, ff | The die's process corner |
| ctle_code | 0 to 15 | The code written to CTLE_CODES or found by training |

The model holds the poles, zeros, DC gain and delay that the blocks bench fitted to the extracted
CTLE at each corner and code (`ami/dolmen_ctle_params.h`, written by `make ami` from
`model/params/`), loaded by its two slicers and 10 fF of wire on each output, more than the lane's
3 fF, so against the lane's own load the step error is larger than the Results give. Its DC gain
falls as the code peaks, and its low-frequency shelf moves from corner to corner as the silicon's
does, so the channel simulation sees the stage that is built rather than an ideal curve.
`AMI_Init` returns the small-signal impulse response for statistical analysis. `AMI_GetWave` also
compresses large inputs as the input pair does, so use it for time-domain runs with full-swing
data. The model does no clock recovery, and it needs a sample interval under about 400 ps, which
16 or more samples per UI give.

## Error-rate estimate

A transient of a few hundred bits proves no low error rate, and ngspice's devices are silent in a
transient, so the error rate is an estimate from the model with stated noise and jitter. The blocks
bench fits the model at its corner, lets the logic train it on the 8 dB route, and runs it over one
PRBS7 period. Each bit's voltage at the slicer input is taken through the slicer's aperture at the
trained instant and across +-1 UI around it, and Gaussian noise and jitter are added:

| Source | Taken from |
|---|---|
| CTLE noise at the slicer input | A `.noise` run of the CTLE at the trained code, with its pad resistance and its two slicers as load, from 10 kHz to 20 GHz weighted by the slicer's aperture |
| Slicer noise | The input pair's thermal noise over the aperture, 4kT/(gm A), with gm from a transient at the CTLE's output common mode |
| Strobe jitter | Each stage's own noise at its crossing over its slew, from `.noise` runs of dqs_rx and strobe_dly, summed in quadrature over the stages of the trained delay code |

Far-end noise and jitter, supply noise, crosstalk and the slicers' mismatch offset are not
included. The estimate is printed again with a 15 mV offset against the eye, about the 3 sigma of
the offset bench. An estimate far below 1e-12 only reflects Gaussian tails, so read the eye width
at 1e-12 rather than the rate itself.

![Bathtub on the 8 dB route at tt](plots/bathtub.png)
