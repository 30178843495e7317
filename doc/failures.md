# Design failures

Each entry is a failure met while building the IP, with its cause and the fix that was taken.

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

**Driver on-resistance spread.** With a W=200 NMOS it was +18 % and -17 % over corners, because
the poly's corners add to the NMOS's. Fix, partly: W=400, about 2 ohm. The poly's own spread of
about 15 % remains (+16.8 % and -16.0 %).

## ESD

**Kit diode cells stall the transient.** The clamps were first the kit's pd2nw and pw2nd diodes.
Their series resistance is a few picoohm after area scaling, and every transient with them at a
driven pad stopped with "timestep too small" within a few nanoseconds. Fix: the clamps are the
drain junctions of an off PMOS in the VDDQ well and an off NMOS in the substrate, 70 fF at tt.
