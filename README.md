# Dolmen-Read

Dolmen-Read is the read path of an LPDDR-style memory interface, built at transistor level in
SKY130. It receives x16 data at 2 Gb/s per DQ on a forwarded differential strobe (DQS) from a
memory die on the same organic package. Each DQ passes through its pad, termination and CTLE
into two StrongARM slicers clocked by its own delayed copy of the strobe, and a 1:8
deserialiser hands 8-bit groups to the logic on a 250 MHz word clock. The CTLE follows the
reference curve of IEEE 802.3 Eq. 120E-2 scaled to 2 GBd, with its low-frequency shelf, and the
benches measure how the real stage departs from that curve at each corner.

This release holds the first cut of every analog block and the lane that joins them. The logic,
the real-number model, the IBIS and AMI views, the drawn CTLE and the datasheet are not built
yet; `signoff/pending` lists each of them.

## Block diagram

```
far-end POD driver -- 200 fF -- route (6, 8 or 25 dB) -- pad, ESD
  DQ   pad -> esd, term -> ctle (DQ against Vref) -> slicer r (ck)  -> deser 1:8 -> d[7:0], wclk
                                                  -> slicer f (ckb) ->    (open_d, skip s)
  DQS  pads -> esd, term -> dqs_rx -> dqs_gate -> strobe wire (one per byte, to eight DQ)
                                strobe, open -> strobe_dly (one per DQ) -> ck, ckb, open_d
  bias -> ctle, dqs_rx
```

## Results

All figures are from the schematic, with estimated wire loads and no extraction. The lane
figures come from `bench/run.py lane` and the block figures from `bench/run.py blocks`, each
run by `signoff run signoff/dolmen.toml` at the corner named. Corners are tt (1.8 V, 25 C,
VDDQ 1.2 V), ss (1.71 V, 105 C, R and C high, VDDQ 1.14 V) and ff (1.89 V, -40 C, R and C low,
VDDQ 1.26 V).

| Figure | tt | ss | ff | Specification | Run |
|---|---|---|---|---|---|
| PRBS7 errors, lane on transistors | 0 | 55 | 0 | 0 at every corner | lane |
| Bits checked | 128 | 128 | 128 | at least 127 | lane |
| Eye height at the slicer input | 147 mV | closed (-471 mV) | 250 mV | at least 80 mV at ss | lane |
| Eye width at the slicer input | 0.49 UI | 0 | 0.70 UI | at least 0.5 UI at ss | lane |
| Scanned sampling instant from the eye's centre | 2 ps | closed | -7 ps | (row sample_offset needs the model) | lane |
| Eye centre from the threshold | -18 mV | 70 mV | 20 mV | | lane |
| Energy from VDD | 7.3 pJ/bit | 6.3 pJ/bit | 8.3 pJ/bit | at most 14 pJ/bit at tt | lane |
| Termination power from VDDQ | 15.2 mW | 14.3 mW | 17.6 mW | reported | lane |
| Codes: termination, CTLE, delay, slip | 11, 12, 28, 2 | 13, 15, 0, 0 | 9, 12, 4, 1 | | lane |
| Strobe lag behind the data at code 0 | 1.91 UI | 2.44 UI | 1.43 UI | | blocks |
| Strobe edges lost after the static preamble | 0 | 2 | 0 | | blocks |
| Route loss at 1 GHz (6, 8, 25 dB routes) | 6.00, 8.00, 26.6 dB | same | same | 5.9 to 6.1, 7.9 to 8.1, at least 25 | blocks |
| Termination at the calibrated code | 40.2 ohm | 41.5 ohm | 40.0 ohm | 36 to 44 ohm | blocks |
| CTLE top-code gain at 1 GHz over DC | 7.0 dB | 5.8 dB | 7.5 dB | at least 4.5 dB at ss (extracted) | blocks |
| CTLE worst code's fit to the target to 2 GHz | 0.78 dB | 2.15 dB | 1.05 dB | (plan: 1 dB at tt) | blocks |
| Strobe delay range, code 127 over code 0 | 1326 ps | 1715 ps | 1059 ps | at least 750 ps at ff | blocks |
| Largest strobe delay step | 16 ps | 33 ps | 9 ps | at most 40 ps at ss | blocks |
| Strobe delay at code 0 | 783 ps | 1040 ps | 591 ps | | blocks |
| dqs_rx delay | 177 ps | 230 ps | 145 ps | (plan: 250 ps at ss) | blocks |
| Deser bits wrong at skips 0, 1 and 2 | 0 | 0 | 0 | | blocks |

The runs above are those of `signoff run signoff/dolmen.toml` in CI on a clean clone, whose
verdict is SIGNOFF OPEN: 10 of the 27 rows are met, and every other row is in
`signoff/pending` with its reason. At ss the toggling preamble's two strobe edges are lost on the
route (see `doc/failures.md`), so no slip is left to take up the strobe path's lag and the lane
samples a UI early. The lane at tt took 4.5 CPU seconds per bit carried.

The lane is simulated for 8 bursts of 16 bits, 128 bits in all, which is one whole PRBS7 period
and one bit more. ngspice's devices are silent in a transient, so an error count of zero over
128 bits shows that the eye is open at the sampling instants and says nothing about a low error
rate. Energy is the VDD energy over the burst windows (from 4.5 tCK before the first data bit to 3 tCK
after the last) divided by the bits carried, for one DQ with its byte's whole strobe path. The seven
other delay lines on the strobe wire have their own supply and are not counted. Termination
power is the mean VDDQ power in the same windows, for the DQ, DQS_t and DQS_c terminations.

The lane's codes do not come from training yet. Each lane run calibrates the termination with
the term bench, picks the CTLE code whose peaking is nearest the route's loss plus 0.5 dB, runs
one burst at delay code 0 to find the strobe's lag behind the data, and picks the slip and the
delay code that centre the strobe from the strobe delay's code table.

## Getting started

You need ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the
project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed off. On a
fresh machine, two commands do all the set-up:

```
make lane     # builds the Python environment, runs the lane at tt, prints its eye, errors
              # and energy, and writes doc/plots/eye_tt.png
make test     # runs the unit tests
```

`make lane CORNER=ss` runs another corner. The lane at one corner takes about 15 minutes on one
core. `.ci/run` installs what it uses, runs `make test` and runs `signoff run` on each
configuration in `signoff/`.

## Tree

| Path | Contents |
|---|---|
| `blocks/` | One leaf block a file, a SPICE subcircuit with the reason for each size beside the device |
| `lane/dq_lane.sp` | One DQ with its byte's strobe path, included by the lane bench |
| `channel/` | The routes as RLGC ladders with a T line for the delay, and the far-end driver |
| `bench/` | Block testbenches, their drivers (`bench/NAME.py`), the lane bench and `bench/run.py` |
| `bench/standin.py` | Behavioural stand-ins of the blocks, used only to close the lane before the transistors |
| `dolmen/` | The ngspice runner, PRBS7, burst stimulus, eye measurement, CTLE target and channel fit |
| `tools/` | Generators of the deser and its decks |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table, the design failures and the plots |

## Benches

| Target | What it runs |
|---|---|
| `make lane` | The lane through the 6 dB route at `CORNER`, with the eye plot |
| `make blocks` | Every block bench at `CORNER`, and the strobe-to-data lag from one burst through the lane |
| `make channel`, `make esd`, ... `make deser` | One block's bench at `CORNER` |
| `make r2` | strobe_dly with deser at ss and ff, two bursts at the minimum gap, codes 0 and 127 |
| `make r5` | dqs_gate through the 6 and 25 dB routes at tt and ff, arm high across a postamble, then a burst with no preamble |
| `make r6` | strobe_dly switching codes 63 and 64 during a burst at ss, edges counted |
| `make standin-lane` | The lane on behavioural stand-ins |
| `make signoff` | The whole sign-off run |

Each bench deck includes `corner.spice`, `cells.spice` and `params.spice` from its run folder,
which `dolmen/spice.py` lays out (from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` under signoff).
A deck prints each figure as `name = number`.

## Design-review decks

These were run once by the make targets above, outside CI.

| Deck | Corner | Result |
|---|---|---|
| `bench/r2_dly_deser.sp`, code 0 | ss | 32 of 32 bits right, 2 wclk pulses a burst, d[7:0] set up 415 ps before wclk and held 2655 ps after |
| `bench/r2_dly_deser.sp`, code 127 | ss | 32 of 32 bits right, set-up 408 ps, hold 2649 ps |
| `bench/r2_dly_deser.sp`, code 0 | ff | 32 of 32 bits right, set-up 201 ps, hold 2791 ps |
| `bench/r2_dly_deser.sp`, code 127 | ff | 32 of 32 bits right, set-up 252 ps, hold 2787 ps |
| `bench/r5_gate_6db.sp` | tt, ff | The first burst passes 18 edges, the gate does not reopen across the postamble or for the burst with no preamble |
| `bench/r5_gate_25db.sp` | tt, ff | The gate never opens: the static preamble reaches only about -215 mV at the pad, so pre never rises and the logic's time-out must report it |
| `bench/r6_code_switch.sp` | ss | 9 strobe periods in, 8 out: a whole period is lost while the select lines move, and no runt appears |
| `bench/dqs_gate_tran.sp` | tt, ss, ff | 18 edges a burst for two bursts at the minimum gap, 34 for a seamless pair (the second burst has no preamble), no glitch |
| `bench/deser_tran.sp` | tt, ss, ff | Every bit right at skips 0, 1 and 2 |

In `bench/r2_dly_deser.sp` the slicers are stood in by rings of XSPICE flops clocked by ck and
ckb, and R2 ran at skip 0 only.

## Blocks

The sizes and figures below are from the schematic, printed by `bench/run.py blocks` at tt in
the CI run above.

| Block | Ports | First cut |
|---|---|---|
| esd | pad vddq vss | Drain junctions of an off PMOS in the VDDQ well and an off NMOS, 70 fF at tt |
| term | pad vddq vdd vss t0 t1 t2 t3 | Fifteen poly and lvt PMOS legs in binary groups; the bench's calibration picks the code nearest 40 ohm |
| bias | vdd vss pd nb | Beta multiplier; a unit nfet_01v8 W=2 L=1 at nb carries about 20 uA |
| ctle | in vref outp outn vdd vss nb c0 c1 c2 c3 | Resistive level shift, lvt pair with split tails, switched RC degeneration and two shelf branches, poly loads |
| dqs_rx | dqs_t dqs_c vdd vss nb pd dqs dqs_b pre | Peaked lvt pair, two swapped comparators to CMOS, a separate comparator for pre |
| dqs_gate | dqs dqs_b pre arm clr vdd vss strobe strobe_b open | RC timer, ready latch, Johnson counter of falling edges |
| strobe_dly | in open ck ckb open_d vdd vss d0 ... d6 | Sixteen taps through a two-level pass-gate tree, eight gate-capacitor fine steps, open_d through a copy of the tree with a fall stretcher |
| slicer | inp inn clk vdd vss q qb | StrongARM with an lvt input pair and a NAND latch behind inverters |
| deser | qr qf ck ckb open_d s0 s1 d0 ... d7 wclk vdd vss | Thermometer of counted edges, sixteen hold latches, group select, replica-delayed wclk |

The deser's s1 s0 is the skip count s = 2 - j, where j is the slip: bit k is sampled by strobe
edge k - j, counting the preamble's toggling edges as -2 and -1.

## Logic that is not built yet

The logic will follow these rules, which the design review added to the plan:

- The gear takes the half of the word from the deser, not a phase reset by open_d, because
  open_d can fall before the second wclk of a burst has crossed the clock tree.
- clr is a short pulse that ends at least 4 tCK before the next static preamble. Bursts that
  are not seamless are at least 14 tCK apart (data end to data start), as in the benches.
- All sixteen FIFOs are read together, and only when none is empty.
- Delay and CTLE codes change only while the gate is closed.

## Open items

Besides the rows in `signoff/pending`, these budgets of the plan are not met by the first cut.
The figures are from the schematic, printed by `bench/run.py blocks` and `bench/run.py lane` in
the same CI run as the results above.

| Block | Budget of the plan | First cut (schematic) |
|---|---|---|
| term | 200 fF of pad and ESD at the pad | The termination adds 181 fF at tt on top of the 70 fF of the ESD |
| ctle | Compression below 1 dB for 300 mV | At 1 GHz 1.01 dB at tt and 1.02 dB at ss (0.55 dB at 250 MHz at ss) |
| dqs_rx | First edges after the static preamble move by at most 15 ps | 8 ps at tt, 42 ps at ss, 20 ps at ff; at ss the lane loses the first two edges outright |
| dqs_gate | 10 ps of duty-cycle distortion for the gate and drivers | 12.9 ps at ss |
| strobe_dly | Duty-cycle distortion at most 15 ps | 17.3 ps of ck's own rise against fall at ff, 17.1 ps at tt |
| strobe_dly | About 150 ps for gate, wire and tap 0 | Code 0 alone is 783 ps at tt and 1040 ps at ss, so the strobe lags its data by 1.9 UI at tt |
| slicer | Clock to output at most 200 ps at ss, 5 mV resolved within 250 ps | 320 ps at ss, some 5 mV decisions wrong at 1.2 V common mode at every corner, 18 mV of kickback |
| deser | d[7:0] shows a group for at least 4 ns after wclk | The lower group is held about 2.7 ns, the upper one until the next burst |
| deser | Seamless bursts | The thermometer count saturates and clears only when open_d falls, so the second burst of a seamless pair is not captured (read from the netlist, not simulated) |
| lane | About one CPU second per bit, blocks bench 3 minutes a corner | 4.5 CPU s per bit carried at tt (1.6 s per UI simulated, with about 100 s of netlist set-up a run); the blocks bench takes about 12 minutes a corner |
| far-end driver | On-resistance within about 15 % | 39.9 ohm at tt, 46.7 ohm at ss (+16.8 %), 33.5 ohm at ff (-16.0 %) |

The design failures met on the way, each with its cause and fix, are in `doc/failures.md`, and
the design review table is `doc/design_review.rst`.
