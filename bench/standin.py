"""Behavioural stand-ins for the lane's blocks."""

# The stand-ins carry the blocks' names and ports, so a lane run can take any
# mix of them and the transistor blocks. They use B-sources, transmission-line
# delays and XSPICE gates, and never go into blocks/.

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Logic is built of B-sources driving small RC nodes, because XSPICE's
# flip-flops here take the data of the clock event before the edge. Levels follow the
# corner's vdd.
HIGH = "vdd"
THRESHOLD = "(vdd/2)"


def logic(name, expression, out):
    """A gate: a B-source through 100 ohm into 5 fF."""
    return (f"b{name} {out}_raw vss v = ({expression}) ? {HIGH} : 0\n"
            f"r{name} {out}_raw {out} 100\nc{name} {out} vss 5f\n")


def high(node):
    return f"(v({node}) > {THRESHOLD})"


def latch(name, data, enable, out, clear=None):
    """Transparent-high latch: a 10 fF node that follows data through 1 mS while enabled."""
    hold = f" && !{high(clear)}" if clear else ""
    reset = f" - ({high(clear)} ? v({out}) * 1m : 0)" if clear else ""
    return (f"b{name} vss {out} i = ({high(enable)}{hold} ? (v({data}) - v({out})) * 1m : 0){reset}\n"
            f"c{name} {out} vss 10f\nr{name} {out} vss 100meg\n")


def flop(name, data, clock, out, clear=None):
    """Rising-edge flop from two latches."""
    return (logic(f"{name}_nclk", f"!{high(clock)}", f"{name}_nclk")
            + latch(f"{name}_m", data, f"{name}_nclk", f"{name}_m", clear)
            + latch(f"{name}_s", f"{name}_m", clock, out, clear))


ANALOG = {
    "esd": """
.subckt esd pad vddq vss
cpad pad vss 100f
.ends esd
""",
    "term": """
.subckt term pad vddq vdd vss t0 t1 t2 t3
rterm pad vddq 40
.ends term
""",
    "bias": """
.subckt bias vdd vss pd nb
iref vdd nb 20u
xunit nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends bias
""",
    # Peaking of about 6 dB at 1 GHz from a high-pass branch, then the output pole
    "ctle": """
.subckt ctle in vref outp outn vdd vss nb c0 c1 c2 c3
bdiff x vss v = v(in) - v(vref)
rlow x xl 1k
clow xl vss 0.4p
bsum y vss v = 1.4 * (v(xl) + 2.0 * (v(x) - v(xl)))
rout y yo 1k
cout yo vss 0.16p
bp outp vss v = 1.35 + 0.5 * v(yo)
bn outn vss v = 1.35 - 0.5 * v(yo)
.ends ctle
""",
    # A 50 mV offset keeps the idle (0 V differential) reading as low
    "dqs_rx": """
.subckt dqs_rx dqs_t dqs_c vdd vss nb pd dqs dqs_b pre
bd d vss v = v(dqs_t) - v(dqs_c)
bq q vss v = (vdd/2) * (1 + tanh((v(d) - 0.05) / 0.02))
bqb qb vss v = (vdd/2) * (1 - tanh((v(d) - 0.05) / 0.02))
bp p vss v = (vdd/2) * (1 + tanh((-0.15 - v(d)) / 0.02))
rq q dqs 500
rqb qb dqs_b 500
rp p pre 500
cq dqs vss 20f
cqb dqs_b vss 20f
cp pre vss 20f
.ends dqs_rx
""",
    # Opens on 1 ns of pre with arm high, closes on 0.7 ns of strobe low with arm low
    "dqs_gate": """
.subckt dqs_gate dqs dqs_b pre arm clr vdd vss strobe strobe_b open
btimer vss tpre i = v(pre) > (vdd/2) ? 0.9m : -v(tpre) / 50
ctpre tpre vss 1p
rtpre tpre vss 1meg
btlow vss tlow i = v(dqs) < (vdd/2) ? 1.3m : -v(tlow) / 50
ctlow tlow vss 1p
rtlow tlow vss 1meg
bset set vss v = (v(arm) > (vdd/2) && v(tpre) > (vdd/2)) ? vdd : 0
brst rst vss v = ((v(arm) < (vdd/2) && v(tlow) > (vdd/2)) || v(clr) > (vdd/2)) ? vdd : 0
bstate vss st i = v(set) > (vdd/2) ? (vdd - v(st)) * 1m : (v(rst) > (vdd/2) ? -v(st) * 1m : 0)
cst st vss 10f
rst_leak st vss 100meg
bstrobe sr vss v = (v(st) > (vdd/2) && v(dqs) > (vdd/2)) ? vdd : 0
bstrobe_b sbr vss v = (v(st) > (vdd/2) && v(dqs) > (vdd/2)) ? 0 : vdd
bopen or vss v = v(st) > (vdd/2) ? vdd : 0
rstrobe sr strobe 200
rstrobe_b sbr strobe_b 200
ropen or open 200
cstrobe strobe vss 10f
cstrobe_b strobe_b vss 10f
copen open vss 10f
.ends dqs_gate
""",
}


STROBE_STEP_PS = 8.0


def strobe_dly(step_ps=STROBE_STEP_PS, base_ps=150.0):
    """Delay line stand-in: transmission-line delays set from the deck's delay_code."""
    return f"""
.subckt strobe_dly in open ck ckb open_d vdd vss d0 d1 d2 d3 d4 d5 d6
.param sb_delay = {{{base_ps}p + {step_ps}p * delay_code}}
bin a vss v = v(in)
rin a a1 50
tline a1 vss a2 vss z0=50 td={{sb_delay}}
rload a2 vss 50
bck ck0 vss v = v(a2) > (vdd/4) ? vdd : 0
bckb ckb0 vss v = v(a2) > (vdd/4) ? 0 : vdd
rck ck0 ck 200
rckb ckb0 ckb 200
cck ck vss 20f
cckb ckb vss 20f
bopen o vss v = v(open)
ropen o o1 50
topen o1 vss o2 vss z0=50 td={{sb_delay}}
ropenload o2 vss 50
bo2 o2b vss v = v(o2) > (vdd/4) ? vdd : 0
ropen2 o2b o3 50
topen2 o3 vss o4 vss z0=50 td=500p
ropenload2 o4 vss 50
bopd od vss v = (v(o2) > (vdd/4) || v(o4) > (vdd/4)) ? vdd : 0
ropd od open_d 200
copd open_d vss 20f
.ends strobe_dly
"""


SLICER = """
.subckt slicer inp inn clk vdd vss q qb
bdecide dec vss v = v(inp) > v(inn) ? vdd : 0
""" + flop("q", "dec", "clk", "qs") + """bq qo vss v = v(qs) > (vdd/2) ? vdd : 0
bqb qbo vss v = v(qs) > (vdd/2) ? 0 : vdd
rq qo q 200
rqb qbo qb 200
cq q vss 10f
cqb qb vss 10f
.ends slicer
"""


def deser():
    """Thermometer deserialiser stand-in."""
    text = [".subckt deser qr qf ck ckb open_d s0 s1 d0 d1 d2 d3 d4 d5 d6 d7 wclk vdd vss\n"]

    # Clear the count a little after open_d falls, so the select latch closes first
    text.append(logic("nopen0", f"!{high('open_d')}", "nopen0"))
    text.append("rclear nopen0 clear 2k\ncclear clear vss 20f\n")

    # Choose clocks and data by the skip count's parity
    odd = high("s0")
    text.append(logic("clka", f"{odd} ? {high('ckb')} : {high('ck')}", "clka"))
    text.append(logic("clkb", f"{odd} ? {high('ck')} : {high('ckb')}", "clkb"))
    text.append(logic("dataa", f"{odd} ? {high('qf')} : {high('qr')}", "dataa"))
    text.append(logic("datab", f"{odd} ? {high('qr')} : {high('qf')}", "datab"))

    # Skip the first s edges
    text.append(flop("u0", "open_d", "ck", "u0", "clear"))
    text.append(flop("u1", "u0", "ckb", "u1", "clear"))
    text.append(logic("start", f"{high('s1')} ? {high('u1')} : ({odd} ? {high('u0')} : "
                      f"{high('open_d')})", "start"))

    # Thermometer of counted edges
    previous = "start"
    for i in range(17):
        text.append(flop(f"t{i}", previous, "clka" if i % 2 == 0 else "clkb", f"t{i}", "clear"))
        previous = f"t{i}"

    # Hold latches, one per bit
    for n in range(16):
        text.append(logic(f"en{n}", f"{high(f't{n}')} && !{high(f't{n + 1}')}", f"en{n}"))
        text.append(latch(f"b{n}", "dataa" if n % 2 == 0 else "datab", f"en{n}", f"b{n}"))

    # Group select held until the next burst, then the outputs
    text.append(latch("sel", "t15", "open_d", "sel"))
    for k in range(8):
        text.append(logic(f"d{k}", f"{high('sel')} ? {high(f'b{k + 8}')} : {high(f'b{k}')}",
                          f"d{k}"))

    # Word clock low from t3 to t7 and t11 to t15, rising about 300 ps after each group
    text.append("rt7d t7 t7d 15k\nct7d t7d vss 20f\nrt15d t15 t15d 15k\nct15d t15d vss 20f\n")
    text.append(logic("wclk", f"!(({high('t3')} && !{high('t7d')}) || "
                      f"({high('t11')} && !{high('t15d')}))", "wclk"))
    text.append(".ends deser\n")
    return "".join(text)


def standin_text(name):
    if name in ANALOG:
        text = ANALOG[name]
    elif name == "strobe_dly":
        text = strobe_dly()
    elif name == "slicer":
        text = SLICER
    elif name == "deser":
        text = deser()
    else:
        raise KeyError(name)
    return text


def cells(standins, blocks):
    """Netlist of the lane's cells: stand-ins for those named, transistors for the rest."""
    parts = []
    for name in blocks:
        if name in standins:
            parts.append(standin_text(name))
        else:
            parts.append((ROOT / "blocks" / f"{name}.sp").read_text())
    return "\n".join(parts)
