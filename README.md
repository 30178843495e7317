# Dolmen-Read

Dolmen-Read is the read path of an LPDDR-style memory interface, built at transistor level in
SKY130. It receives x16 data at 2 Gb/s per DQ on a forwarded differential strobe (DQS) from a
memory die on the same organic package. Each DQ passes through its pad, termination and CTLE
into two StrongARM slicers clocked by its own delayed copy of the strobe, and a 1:8
deserialiser hands 8-bit groups to the logic on a 250 MHz word clock. The logic joins them into a
16-bit word per DQ at 125 MHz and trains the gate, the CTLE code and the per-bit strobe delay on
its own. The CTLE follows the reference curve of IEEE 802.3 Eq. 120E-2 scaled to 2 GBd, with its
low-frequency shelf, and a real-number model fitted at each corner carries the stage as it really
is, with the DC gain it loses as it peaks and the shelf that moves with process.

This release holds every analog block, the lane that joins them, the SystemVerilog logic with its
OpenROAD flow, the real-number model, the IBIS and AMI models for board teams, and the drawn CTLE,
which the sign-off extracts and puts back into every bench that holds it. The datasheet,
`doc/datasheet.md`, is the user guide: the pins, the DFI read port and the registers, reads and
training, the results per corner, and how to use the IBIS and AMI models. `signoff/pending` lists
every row and budget that is not met, with its cause.

## Block diagram

```
far-end POD driver -- 200 fF -- route (6, 8 or 25 dB) -- pad, ESD
  DQ   pad -> esd, term -> ctle (DQ against Vref) -> slicer r (ck)  -> deser 1:8 -> d[7:0], half, wclk
                                                  -> slicer f (ckb) ->    (open_d, skip s)
  DQS  pads -> esd, term -> dqs_rx -> dqs_gate -> strobe wire (one per byte, to eight DQ)
                                strobe, open -> strobe_dly (one per DQ) -> ck, ckb, open_d
  bias -> ctle, dqs_rx
  logic, per DQ:  wclk, half -> gear -> four-word FIFO -> 16-bit word on the 125 MHz clock
  logic, x16:     DFI read port, registers, training sequencer with time-outs, PRBS7 generator and checker
```

## Results

The CTLE comes from its extracted layout wherever a run holds it, and every other block from its
schematic, with estimated wire loads; the Source column says which, and where a figure comes from
the real-number model. The figures come from one clean-clone run of `.ci/run` on the circuits of
this commit (the run of b877355), which ended in SIGNOFF PASS for both configurations; its wall and CPU time, and
where they went, stand in `run_time` in `signoff/pending`. Every bench prints its CPU and wall
time. Bench `lane` is `bench/run.py lane`,
bench `blocks` is `bench/run.py blocks` and bench `logic` is `bench/logic.py`. Corners are tt
(1.8 V, 25 C, VDDQ 1.2 V), ss (1.71 V, 105 C, R and C high, VDDQ 1.14 V) and ff (1.89 V, -40 C, R
and C low, VDDQ 1.26 V).

| Figure | tt | ss | ff | Specification | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors, bits checked | 0 of 128 | 0 of 128 | 0 of 128 | 0 at every corner, at least 127 bits | lane | extracted CTLE |
| Eye height at the slicer input | 256 mV | 232 mV | 255 mV | at least 80 mV at ss (extracted CTLE) | lane | extracted CTLE |
| Eye width at the slicer input | 0.87 UI | 0.77 UI | 0.93 UI | at least 0.5 UI at ss (extracted CTLE) | lane | extracted CTLE |
| Trained sampling instant from the eye's centre | -8.6 ps | -6.4 ps | +13.9 ps | at most 60 ps | lane | extracted CTLE, codes from the model |
| Model's eye height, and its error against the transistors | 225 mV, 12.2 % | 209 mV, 9.9 % | 229 mV, 10.3 % | within 20 % | lane | model |
| Energy from VDD, termination power from VDDQ | 5.5 pJ/bit, 17.9 mW | 4.9 pJ/bit, 15.0 mW | 6.4 pJ/bit, 21.1 mW | at most 14 pJ/bit at tt | lane | extracted CTLE |
| Eye centre above the slicer threshold, Vref shift with sixteen CTLEs on the pin | 45.5, 0.05 mV | 30.3, 0.04 mV | 33.2, 0.06 mV | (plan: 50 mV) | lane | extracted CTLE |
| Trained codes for the lane's DQ: CTLE, delay, slip | 0, 14, 1 | 4, 26, 2 | 0, 28, 1 | | lane | model |
| Lane bench CPU and wall time, and CPU s per bit of the lane transient | 990 s, 1,632 s, 3.1 | 1,144 s, 880 s, 3.1 | 1,210 s, 1,760 s, 3.5 | (plan: 2 CPU s per bit) | lane | |
| Training over 1 UI of skew: word clocks, bits locked | 1,394, 16 of 16 | 1,394, 16 of 16, R1 and C5 clean | 1,394, 16 of 16 | under 4,000, all 16 | blocks | model |
| Strobe lag behind the data at code 0 | 1.12 UI | 1.46 UI | 0.85 UI | (plan: at most 1.5 UI) | blocks | extracted CTLE |
| Lag's shift at tt: VDD +5 %, VDD -5 %, 25 to 105 C | -41, +52, +19 ps | | | | blocks | extracted CTLE |
| Strobe delay at code 0, range, largest step | 382, 1924, 18.4 ps | 501, 2544, 24.6 ps | 295, 1496, 19.4 ps | range at least 750 ps at ff, step at most 40 ps at ss | blocks | schematic |
| ck against ckb, worst over the 128 codes; ck's own duty cycle | 7.5, 7.3 ps | 12.2, 6.7 ps | 9.5, 8.3 ps | (plan: 15 ps) | blocks | schematic |
| Termination at the calibrated code | 40.2 ohm | 41.5 ohm | 40.0 ohm | 36 to 44 ohm | blocks | schematic |
| Route loss at 1 GHz (6, 8, 25 dB routes) | 6.00, 8.00, 26.6 dB | same | same | 5.9 to 6.1, 7.9 to 8.1, at least 25 | blocks | schematic |
| Far-end driver, lone 500 ps pulse: swing, width error | 150 %, -0.3 ps | 149 %, +18 ps | 150 %, -23 ps | at least 90 %, within 50 ps (project rows) | blocks | schematic |
| CTLE top-code gain at 1 GHz over DC | 8.01 dB | 6.74 dB | 8.76 dB | at least 4.5 dB at ss (extracted) | blocks | extracted CTLE |
| CTLE worst peaking error against the target at 1 GHz | 0.91 dB | 2.01 dB | 0.65 dB | (plan: within 1 dB at tt) | blocks | extracted CTLE |
| CTLE output pole, pin current, output common mode | 1.09 GHz, 0, 1.34 V | 0.89 GHz, 0, 1.26 V | 1.33 GHz, 0, 1.43 V | (plan: above 1 GHz, 20 uA, 1.2 to 1.5 V) | blocks | extracted CTLE |
| dqs_rx delay, edges reaching the gate, hysteresis | 129 ps, 18, 10.7 mV | 179 ps, 18, 13.1 mV | 94 ps, 18, 2.9 mV | (plan: 250 ps at ss, all 18) | blocks | schematic |
| Gate's shortest opening low of pre, margin before edge -2 | 1.05 tCK, 0.59 ns | 1.32 tCK, 0.23 ns | 0.81 tCK, 0.92 ns | (plan: at least 0.7 tCK, above 0) | blocks | schematic |
| Gate through three seamless bursts: edges, fall that closes it | 50, 9 | 50, 9 | 50, 9 | (plan: open through them, closed on the ninth fall) | blocks | schematic |
| Deser: devices, bits wrong in six runs, setup and hold of d[7:0] and half against wclk | 356, 0, 47 and 3,690 ps | 356, 0, 49 and 3,620 ps | 356, 0, 42 and 3,776 ps | (plan: 400 devices, 3.5 ns hold) | blocks | schematic |
| Deser: wclk period in seamless bursts, width | 3,913 to 4,083 ps, 1,448 ps | 3,878 to 4,091 ps, 1,681 ps | 3,931 to 4,062 ps, 1,056 ps | (plan: 4 ns rhythm) | blocks | schematic |
| Slicer aperture for the model, at the CTLE's output common mode | 30.4 ps at 1.34 V | 42.3 ps at 1.26 V | 24.3 ps at 1.43 V | | blocks | schematic |
| Slicer clock to q, 5 mV and 300 mV | 155, 101 ps | 206, 140 ps | 152, 73 ps | (plan: at most 200 ps at ss) | blocks | schematic |
| Error rate on the 8 dB route (log10), eye width at 1e-12, and with a 15 mV offset | -623, 0.59 UI; -271, 0.45 UI | -403, 0.44 UI; -155, 0.27 UI | -1,291, 0.68 UI; -695, 0.63 UI | at most -12 (stretch) | blocks | model, noise from the schematic |
| Noise at the slicer input, strobe jitter | 0.79 mV, 0.68 ps | 0.86 mV, 0.78 ps | 0.72 mV, 0.45 ps | | blocks | schematic |
| AMI model's step error, worst over the codes | 3.65 % | 3.62 % | 4.77 % | at most 20 % | ami | AMI model against the extracted CTLE with two slicers and 10 fF of wire on each output |
| IBIS file against a fresh run | 0.0018 % | 0.0015 % | 0.0012 % | at most 5 % | ibis | extracted CTLE, other blocks schematic |
| Slicer offset over 30 mismatch samples: r's mean and 3 sigma, the sign-off's span; f's 3 sigma | -0.45, 15.2 mV, -15.6 to +14.7 mV; 16.8 mV | | | (stretch, no limit) | offset | schematic |
| Blocks bench CPU and wall time | 1,658 s, 1,324 s | 1,725 s, 655 s | 2,263 s, 1,805 s | | blocks | |
| Logic bench: unlisted failures, listed misses, reset unknowns, time-outs reported | 0, 2 (C1 at tt and ff), 0, 1 and 1; 602 CPU s, 200 s wall | | | 0, 0, 1, 1 | logic | RTL with the model on the tt, ss and ff parameters |
| Logic bench: word clocks of gate, CTLE, deskew; tphy_rdlat | 132, 736, 526 (1,394); 10 | same | same | (plan: 200, 748, 704) | logic | RTL with the model on each parameter set |

The logic goes through the kit's stock OpenROAD flow on sky130hd (`flow/run.sh` on two threads,
the flow bench in the CI run above), routed, then timed at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners with the routed parasitics and the 5 % derate:

| Figure | slow | fast | Specification | Source |
|---|---|---|---|---|
| Setup slack after routing | +0.117 ns | +0.286 ns | at least 0 (flow_setup) | routed layout |
| Hold slack after routing | +0.158 ns | +0.042 ns | at least 0 (flow_hold) | routed layout |
| Setup and hold slack from the deser's d and half | +0.310 and +0.604 ns | +0.286 and +2.374 ns | | routed layout |
| Delay codes settling behind arm | 1.006 ns | 0.364 ns | (within the gate's shortest opening low at ss and ff, in the Results above) | routed layout |
| Violations after routing: detailed router, antenna, KLayout | 0, 0, 0 | | 0 (flow_drc) | routed layout |
| Cells and flip-flops after synthesis, and after routing without fill and taps | 11,920 and 3,884; 13,492 and 3,884 | | (plan: 12,000 cells, goal 10,000) | synthesis, routed layout |
| Flow bench wall and CPU time | 32 minutes, 55 CPU minutes (detailed routing 20 minutes and 39 CPU minutes) | | | |

By module, a hierarchical synthesis of the same RTL alone (`SYNTH_HIERARCHICAL=1 flow/run.sh DIR
synth`, outside CI), whose total of 12,142 cells runs above the flat synthesis, which optimises
across the modules: sequencer 3,949 cells with 1,144 flip-flops, PRBS7 generator and checker 3,163
(573), the sixteen FIFOs 2,516 (1,520), registers 1,016 (282), the two gate controls 512 (146), read
port 341 (63), top level 329 (11), the sixteen gears 288 (128), the seven reset synchronisers 28 (21).

The specification asks the eye at ss and the top-code CTLE gain with the CTLE extracted, and both
are judged on it here. On the CTLE's schematic, with its estimated wire loads and no extraction,
the lane at ss gave 0 errors in 128 bits with a 237 mV, 0.72 UI eye (`bench/run.py lane --corner
ss`, outside CI, with the deser and strobe split before this release and single bursts), and the
CTLE's top code 7.45 dB.

The CTLE's peaking at 1 GHz over DC, per code, extracted (blocks bench in the CI run above, loaded
by the repaired slicers) and on the schematic with its estimated wire loads (CTLE bench, outside
CI, before the slicer's repair, which added about 5 fF to each CTLE output):

| Code, dB | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Target at 1 GHz over DC | 0.07 | 0.22 | 0.60 | 0.96 | 1.43 | 1.88 | 2.57 | 3.25 | 3.91 | 4.57 | 5.22 | 5.87 | 6.52 | 7.16 | 7.80 | 8.43 |
| Extracted, tt | 0.29 | 0.64 | 1.07 | 1.43 | 1.82 | 2.21 | 2.64 | 3.08 | 3.52 | 4.02 | 4.52 | 5.11 | 5.61 | 6.33 | 7.09 | 8.01 |
| Extracted, ss | -0.16 | 0.17 | 0.51 | 0.85 | 1.14 | 1.51 | 1.88 | 2.30 | 2.54 | 3.01 | 3.48 | 4.04 | 4.51 | 5.19 | 5.89 | 6.74 |
| Extracted, ff | 0.45 | 0.78 | 1.24 | 1.60 | 2.08 | 2.48 | 2.94 | 3.39 | 4.14 | 4.64 | 5.17 | 5.76 | 6.29 | 7.03 | 7.81 | 8.76 |
| Schematic, tt | 0.54 | 0.88 | 1.34 | 1.71 | 2.23 | 2.63 | 3.06 | 3.50 | 4.26 | 4.73 | 5.19 | 5.76 | 6.29 | 6.98 | 7.68 | 8.57 |
| Schematic, ss | 0.36 | 0.72 | 1.12 | 1.48 | 1.86 | 2.24 | 2.61 | 3.02 | 3.46 | 3.91 | 4.33 | 4.87 | 5.34 | 5.99 | 6.63 | 7.45 |
| Schematic, ff | 0.49 | 0.78 | 1.22 | 1.56 | 2.15 | 2.53 | 3.00 | 3.43 | 4.59 | 5.06 | 5.56 | 6.12 | 6.72 | 7.42 | 8.16 | 9.07 |

The lane is simulated for 8 bursts of 16 bits, 128 bits in all, which is one whole PRBS7 period
and one bit more. ngspice's devices are silent in a transient, so an error count of zero over 128
bits shows that the eye is open at the sampling instants and says nothing about a low error rate.
Energy is the VDD energy over the windows of the seamless pairs (from 4.5 tCK before the first data
bit to 3 tCK after the last) divided by the bits carried, for one DQ with its byte's whole strobe path. The
other seven delay lines and fifteen CTLE inputs hang on their own supply and are not counted.
Termination power is the mean VDDQ power in the same windows, for the DQ, DQS_t and DQS_c
terminations.

The lane reads its eight bursts as four seamless pairs, 8 tCK apart within a pair with the strobe
toggling straight on, and the pairs at the plan's minimum gap of 14 tCK. clr is high only at reset,
as the logic keeps it while reads go on, so the gate's count clears itself at each closing (C1), and
the gate and the deser count on through each pair.

The lane's codes come from training. The lane bench fits the model at its corner, trains the
logic on it with every DQ on its strobe (the lane's DQ and DQS take equal routes), and runs the
transistor lane with the CTLE, delay and skip codes that the logic chose for DQ 7. The sampling
offset is the distance from the trained sampling instant to the centre of the transistor eye,
positive where the instant falls after the centre; the row takes its size. The model's eye error
compares the model's eye height with the transistors' on the same codes and pattern. Training over
1 UI of skew, with R1 and C5, is the blocks bench's.

## Getting started

You need ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11, Verilator 5, Icarus Verilog
and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. On a fresh machine, two commands do all the set-up:

```
make lane     # builds the Python environment, draws the CTLE, and through `signoff sim` fits the
              # model at tt, trains on it, runs the lane at tt on the trained codes with the
              # CTLE extracted, prints the sign-off's lane figures, and writes doc/plots/eye_tt.png
make test     # runs the unit tests
```

`make lane CORNER=ss` runs another corner. Every run starts ngspice with the kit's own start-up
settings, as the sign-off does, and `make lane` runs the sign-off's own lane bench, so it prints
the figures that the sign-off prints. `.ci/run` installs what it uses, runs `make test` and runs `signoff run` on each
configuration in `signoff/`.

## Tree

| Path | Contents |
|---|---|
| `blocks/` | One leaf block a file, a SPICE subcircuit with the reason for each size beside the device |
| `lane/dq_lane.sp` | One DQ with its byte's strobe path, included by the lane bench |
| `channel/` | The routes as RLGC ladders with a T line for the delay, and the far-end driver |
| `bench/` | Block testbenches, their drivers (`bench/NAME.py`), the lane bench, `bench/run.py` and `bench/logic.py` |
| `rtl/` | The logic, synthesisable SystemVerilog, one module a file |
| `model/` | The real-number models, their parameters per corner (`model/params/`, generated) and `model/budget.py` |
| `dolmen/` | The ngspice runner, PRBS7, burst stimulus, eye measurement, CTLE target, channel fit, model fit and training |
| `tools/` | The generator of the deser bench's deck |
| `tests/` | Unit tests with their inputs in `tests/cases/`, the logic's benches in `tests/logic/` and the model's assertion bench in `tests/model/` |
| `layout/` | The CTLE's klayout.db script and its picture script |
| `signoff/` | The sign-off configurations (`dolmen.toml`, and `ctle.toml` for the drawn CTLE), the locked limits and the pending list |
| `tests/faults/` | Planted faults, each a patch applied to a copy |
| `doc/` | The design review table, the design failures and the plots |

## Benches

| Target | What it runs |
|---|---|
| `make lane` | The lane bench at `CORNER` under `signoff sim`, with the CTLE extracted: the block runs of the model's fit, the fit and training, then the lane through the 6 dB route on the trained codes, with the eye plot |
| `make blocks` | Every block bench at `CORNER` on the schematics in `blocks/`, the strobe chain with the lag and its drift at tt, then the model's fit and training (R1, and C5 at ss) |
| `make params` | The blocks bench at `CORNER` under `signoff sim`, with the CTLE extracted, then copies the fitted parameters to `model/params/CORNER.svh` |
| `make layout` | Draws the CTLE into `build/layout/ctle.gds` and its picture |
| `make logic` | The logic bench with the model on the tt, ss and ff parameters, and the Icarus reset test |
| `make flow` | The logic through the kit's stock OpenROAD flow (`flow/run.sh`) into `build/flow`, routed, then timed at the slow and fast corners, with the routed, antenna and KLayout violations and the cells and flops; the sign-off runs it as its flow bench |
| `make channel`, `make esd`, ... `make deser`, `make strobe_chain` | One block's bench at `CORNER` |
| `make r2` | The deser bench at ss and ff, which drives the deser through strobe_dly at codes 0 and 127 |
| `make r5` | dqs_gate through the 6 and 25 dB routes at tt and ff, arm high across a postamble, then a burst with no preamble |
| `make r6` | strobe_dly switching codes 63 and 64 during a burst at ss, edges counted |
| `make training_plot` | One training run on the model's tt parameters, and its plot of the trained delay codes, `doc/plots/training_tt.png` |
| `make signoff` | The whole sign-off run |

Each bench simulates every run it needs in its own run folder and caches nothing. The lane bench
runs only the block runs that the model's fit takes: the termination, the ESD at tt, the strobe
delay at the 16 coarse codes and tap 2's seven fine steps (codes 0, 8, ..., 120 and 17 to 23), from
which its delay table is fitted, the route pulses, the strobe chain at code 0, the CTLE's AC response, dqs_rx,
dqs_gate with its sweep of the shortest opening low, the slicer with its aperture sweep, the deser
at code 0 and skip 0, and the routes' loss and driver resistance. The strobe
chain's drift runs at tt are the blocks bench's alone. Under signoff all corners run at once, and
the tt and ff benches run at a lower priority than ss, whose sweep, fit and lane transient are the
longest chain. Each bench, the flow, ami, ibis and offset benches too, prints its CPU seconds
(`cpu_s`), its own and those of every simulation and build that it waited for, and its wall time
(`wall_s`).

The blocks bench alone runs the full 128-code sweep, and prints how far the lane bench's fitted
table lies from it (`delay_fit_table_error_ps`); the lane's sampling-offset row guards the fit.

The strobe delay sweep simulates every one of the 128 codes from idle, each with its code static.
It holds the selects and the strobe path of strobe_dly with the slicers' and deser's clock inputs
as load. The open path hangs only on the selects and has no fine bits, so it runs apart at the 16
coarse codes. The strobe chain ends at the deser's clock inputs (`bench/deser_clock_load.sp`),
because its lag ends at ck and ckb.

Each bench deck includes `corner.spice`, `cells.spice` and `params.spice` from its run folder,
which `dolmen/spice.py` lays out (from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` under signoff).
A deck prints each figure as `name = number`. `--corner` also takes the crossed corners
`ss_cold`, `ff_hot`, `ss_rclow` and `ff_rchigh`, which CI does not run.

## Design-review decks

These were run once, outside CI, by the make targets above or by the block's own bench at the
corners named. They are schematic runs.

| Deck | Corner | Result |
|---|---|---|
| `bench/dqs_gate_tran.sp` | tt, ss, ff | Two bursts at the minimum gap with no clr between them pass 18 edges each, three seamless bursts with arm held over the first two ends 50, no glitch, three openings and three closings, each on the ninth fall after the last burst (dqs_gate bench) |
| `bench/deser_tran.sp` | tt, ss, ff, and ss_cold and ff_hot at code 0 | The deser through strobe_dly at codes 0 and 127 and skips 0, 1 and 2: a burst alone, one at the minimum gap and four seamless bursts, 12 word clocks a run. Every bit right at tt, ss and ff (blocks bench), at ss_cold in all six runs with the capture's pull-up widened (setup as little as 2.8 ps before wclk), and at ff_hot at code 0 before the widening; 2 bits were wrong at ss_cold before it |
| `bench/r5_gate_6db.sp` | tt, ff | One opening, 18 edges, none from the burst with no preamble, and the gate closes by itself |
| `bench/r5_gate_25db.sp` | tt, ff | The gate opens once and only the time-out's clr closes it. It passes 12 (tt) and 14 (ff) strobe crossings in the first burst and 16 after it, as the gate before the timer's repair did on the same deck |
| `bench/r6_code_switch.sp` | ss | 9 strobe periods in, 9 out on ck and on ckb, no runt: the turn-back line keeps its edge while the selects move |

## Open items

Every row, budget and listed miss that is not met stands in `signoff/pending`, with its figure and
its cause, and CI prints it. The eye's centre above the slicer threshold, in the Results above,
stays within the 50 mV that the plan allows until Vref training (R9, T13).

The design failures met on the way, each with its cause and fix, are in `doc/failures.md`, and
the design review table is `doc/design_review.rst`.
