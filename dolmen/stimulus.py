"""Read-burst stimulus for the far-end driver and the gate logic."""

from dataclasses import dataclass, field

import numpy as np

from dolmen.prbs import PRBS7_SEED, prbs7

TCK = 1e-9
UI = TCK / 2
BURST_LENGTH = 16
PREAMBLE_TCK = 3
POSTAMBLE_TCK = 0.5
MIN_GAP_TCK = 8
CLEAR_CLEARANCE_TCK = 4
RESOLUTION = 1e-15


@dataclass(frozen=True)
class Burst:
    index: int
    first_bit: int
    data_start: float
    edges: np.ndarray
    rising: np.ndarray
    bit_starts: np.ndarray
    bits: np.ndarray


@dataclass(frozen=True)
class ReadSchedule:
    bursts: tuple
    bits: np.ndarray
    arm: tuple
    clear: tuple
    stop: float
    waves: dict = field(repr=False)

    @property
    def edges(self):
        return np.concatenate([burst.edges for burst in self.bursts])

    @property
    def rising(self):
        return np.concatenate([burst.rising for burst in self.bursts])

    @property
    def bit_starts(self):
        return np.concatenate([burst.bit_starts for burst in self.bursts])

    def source(self, signal, node=None, name=None):
        """PWL voltage source text for one of dq, dqs_t, dqs_c, arm, clr."""
        if signal not in self.waves:
            raise ValueError(f"no waveform {signal!r}, choose from {', '.join(self.waves)}")
        times, levels = self.waves[signal]
        return pwl_text(name or f"V{signal}", node or f"{signal}_in", times, levels)

    def sources(self, nodes=None):
        nodes = nodes or {}
        return "\n".join(self.source(signal, nodes.get(signal)) for signal in self.waves) + "\n"


def pwl_text(name, node, times, levels, per_line=6):
    """Write `name node 0 PWL(...)` with continuation lines."""
    if len(times) != len(levels) or len(times) == 0:
        raise ValueError(f"{name}: {len(times)} times against {len(levels)} levels")
    pairs = [f"{t:.9e} {v if isinstance(v, str) else f'{v:g}'}" for t, v in zip(times, levels)]
    lines = [f"{name} {node} 0 PWL("]
    for i in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[i:i + per_line]))
    lines[-1] += ")"
    return "\n".join(lines)


def logic_high(vdd):
    """Check the level that the driver and logic sources swing to."""
    if isinstance(vdd, str):
        if not (vdd.startswith("{") and vdd.endswith("}") and len(vdd) > 2):
            raise ValueError(f"supply {vdd!r} is neither a number nor a deck expression in braces")
        return vdd
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float, np.floating, np.integer)) \
            or not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply {vdd!r} is not a positive number of volts")
    return float(vdd)


def _pwl_points(name, steps, initial, high, edge):
    """Turn a list of (time, logic level) steps into PWL corners.

    Each step's ramp is centred on its time, so the 50 % point falls on it.
    """
    times, levels = [0.0], [initial]
    level = initial
    for time, new in sorted(steps, key=lambda step: step[0]):
        if new == level:
            continue
        begin = time - edge / 2
        if begin <= times[-1]:
            raise ValueError(f"{name}: step at {time * 1e9:.3f} ns overlaps the one before it")
        times += [begin, time + edge / 2]
        levels += [level, new]
        level = new
    values = [high if state else 0.0 for state in levels]
    return np.array(times), values


def read_schedule(bursts=8, seamless=1, gap_tck=14, first_bit=0, seed=PRBS7_SEED,
                  start=6e-9, edge=50e-12, dq_delay=0.0, tail=3e-9, arm_lead=2e-9,
                  arm_fall_bit=12, clear_delay=8e-9, clear_width=1e-9, reset_width=1e-9,
                  logic_edge=50e-12, clear_each=True, *, vdd):
    """Schedule of PRBS7 read bursts with the driver and gate-logic PWL sources.

    Times are simulation times. Strobe edges and bit starts are the 50 % points
    at the far-end driver's input, DQ later by dq_delay. Driver inputs are high
    where the pin is pulled low, so an undriven pin sits at VDDQ. Every source
    swings from 0 to vdd, the corner's core supply in volts or a deck expression
    in braces such as "{vdd}". With clear_each the gate's clr pulses after every burst;
    without it clr is high only at reset, as the logic keeps it while reads go on.
    """
    vdd = logic_high(vdd)
    if bursts < 1 or seamless < 1:
        raise ValueError(f"need at least one burst in groups of at least one, got {bursts}, {seamless}")
    if gap_tck < MIN_GAP_TCK:
        raise ValueError(f"gap of {gap_tck} tCK is below the {MIN_GAP_TCK} tCK between bursts")
    if not 0 < edge < UI or not 0 < logic_edge < UI:
        raise ValueError(f"edge times {edge} and {logic_edge} s must lie between 0 and one UI")
    if not 8 <= arm_fall_bit < BURST_LENGTH:
        raise ValueError(f"arm must fall within the last word of the burst, not at bit {arm_fall_bit}")
    if min(start, tail, arm_lead, clear_delay, clear_width, reset_width) <= 0:
        raise ValueError("start, tail, arm lead and clear timing must be positive")

    stream = prbs7(first_bit + bursts * BURST_LENGTH, seed)[first_bit:]
    groups = [list(range(first, min(first + seamless, bursts))) for first in range(0, bursts, seamless)]

    # Lay out the groups
    dq_steps, t_steps, c_steps, arm_steps = [], [], [], []
    clear_steps = [(reset_width, 0)]
    burst_list, arm, clear = [], [], [(0.0, reset_width)]
    preamble = start
    for number, group in enumerate(groups):
        data_start = preamble + PREAMBLE_TCK * TCK
        data_end = data_start + len(group) * BURST_LENGTH * UI

        # Static preamble and the toggling tCK
        t_steps += [(preamble, 1), (data_start - TCK, 0), (data_start - UI, 1)]
        c_steps += [(data_start - TCK, 1), (data_start - UI, 0)]

        # Data with the strobe edge-aligned
        for offset, index in enumerate(group):
            burst_start = data_start + offset * BURST_LENGTH * UI
            bits = stream[index * BURST_LENGTH:(index + 1) * BURST_LENGTH]
            starts = burst_start + UI * np.arange(BURST_LENGTH)
            for k in range(BURST_LENGTH):
                t_steps.append((starts[k], k % 2))
                c_steps.append((starts[k], 1 - k % 2))
                dq_steps.append((starts[k] + dq_delay, 1 - int(bits[k])))
            edges = starts
            rising = np.arange(BURST_LENGTH) % 2 == 0
            if offset == 0:
                edges = np.concatenate(([data_start - TCK, data_start - UI], starts))
                rising = np.concatenate(([True, False], rising))
            burst_list.append(Burst(index=index, first_bit=first_bit + index * BURST_LENGTH,
                                    data_start=burst_start, edges=edges, rising=rising,
                                    bit_starts=starts + dq_delay, bits=bits.copy()))

        # Postamble, then idle
        dq_steps.append((data_end + dq_delay, 0))
        t_steps.append((data_end + POSTAMBLE_TCK * TCK, 0))

        # Arm and clear
        arm_rise = preamble - arm_lead
        arm_fall = data_end - BURST_LENGTH * UI + arm_fall_bit * UI
        if arm_rise <= clear[-1][1] + RESOLUTION:
            raise ValueError(f"arm rises at {arm_rise * 1e9:.3f} ns, before the clear pulse "
                             f"ending at {clear[-1][1] * 1e9:.3f} ns")
        if clear[-1][1] + CLEAR_CLEARANCE_TCK * TCK > preamble + RESOLUTION:
            raise ValueError(f"clear ends at {clear[-1][1] * 1e9:.3f} ns, less than "
                             f"{CLEAR_CLEARANCE_TCK} tCK before the preamble at {preamble * 1e9:.3f} ns")
        arm.append((arm_rise, arm_fall))
        arm_steps += [(arm_rise, 1), (arm_fall, 0)]
        if clear_each:
            clear.append((arm_fall + clear_delay, arm_fall + clear_delay + clear_width))
            clear_steps += [(clear[-1][0], 1), (clear[-1][1], 0)]

        if number + 1 < len(groups):
            preamble = data_end + gap_tck * TCK - PREAMBLE_TCK * TCK
        stop = data_end + POSTAMBLE_TCK * TCK + tail

    # Write the waveforms
    if start - edge / 2 <= 0 or min(dq_steps)[0] - edge / 2 <= 0:
        raise ValueError("the first driver edge starts before time zero")
    waves = {
        "dq": _pwl_points("dq", dq_steps, 0, vdd, edge),
        "dqs_t": _pwl_points("dqs_t", t_steps, 0, vdd, edge),
        "dqs_c": _pwl_points("dqs_c", c_steps, 0, vdd, edge),
        "arm": _pwl_points("arm", arm_steps, 0, vdd, logic_edge),
        "clr": _pwl_points("clr", clear_steps, 1, vdd, logic_edge),
    }
    return ReadSchedule(bursts=tuple(burst_list), bits=stream.copy(), arm=tuple(arm),
                        clear=tuple(clear), stop=stop, waves=waves)


def simulated_time(bursts=8, **options):
    """Transient stop time for a schedule of `bursts` bursts."""
    # The levels do not move the stop time, so the deck's own supply stands in
    options.setdefault("vdd", "{vdd}")
    return read_schedule(bursts, **options).stop
