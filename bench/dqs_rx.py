"""DQS receiver bench driver."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import CORNERS, run_deck  # noqa: E402

BENCH = ROOT / "bench"
# Codes nearest 40 ohm in the termination sweep by resistor corner, used when no code is given
TERM_CODE = {"typical": 11, "high": 13, "low": 9}
TSTART = 3e-9
TCK = 1e-9
TBURST = 22 * TCK
BURSTS = 2
EDGES = 18
# Edges 10 to 17 of a burst have settled and set the steady delay
STEADY = range(10, EDGES)
DATA = range(2, EDGES)
# The pad threshold under which the strobe counts as driven low
PRE_LEVEL = -0.15
FIGURES = ["dqs_rx_idd_ma", "dqs_rx_idd_pd_ua"]
SWEEP = ["dqs_rx_dqs_fall_mv", "dqs_rx_dqs_rise_mv", "dqs_rx_pre_rise_mv", "dqs_rx_pre_fall_mv"]
# Windows of the sweep deck in ns, in which each switching point must fall: the slow part of
# each ramp
SWEEP_WINDOWS = {"dqs_fall": (5.0, 25.0), "dqs_rise": (25.0, 45.0), "pre_rise": (47.0, 67.0),
                 "pre_fall": (67.0, 87.0)}
PARKED = ["dqs_rx_pd_dqs_v", "dqs_rx_pd_dqs_b_v", "dqs_rx_pd_pre_v"]


class MeasureError(RuntimeError):
    pass


def log(message):
    print(f"[dqs_rx] {message}", file=sys.stderr, flush=True)


def read_waves(path, names):
    """Columns of an ngspice wrdata file, one time column a vector."""
    data = np.loadtxt(path)
    waves = {"time": data[:, 0]}
    for k, name in enumerate(names):
        waves[name] = data[:, 2 * k + 1]
    return waves


def crossings(time, wave, level, direction):
    """Times where wave crosses level, rising for direction 1 and falling for -1."""
    above = wave > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    else:
        change = change[~above[change + 1]]
    t0, t1 = time[change], time[change + 1]
    w0, w1 = wave[change], wave[change + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def first_after(times, start, name):
    later = times[times > start]
    if later.size == 0:
        raise MeasureError(f"no {name} crossing after {start * 1e9:.3f} ns")
    return later[0]


def driver_edges(burst):
    """Far-end driver instants of a burst's 18 strobe edges, rising first."""
    start = TSTART + burst * TBURST + 2 * TCK
    return [(start + k * TCK / 2, 1 if k % 2 == 0 else -1) for k in range(EDGES)]


def burst_edges(time, wave, level, sense, steady, name):
    """Match every edge of every burst at one output against its steady place.

    An output of sense -1 falls on the strobe's rise. Each edge is looked for within a quarter
    tCK of the driver instant plus the steady delay of its direction. Returns the shifts and the
    edge count of each burst, and raises on an edge that is missing or doubled.
    """
    found_times = {1: crossings(time, wave, level, sense), -1: crossings(time, wave, level, -sense)}
    shifts, counts, faults = {}, [], []
    for burst in range(BURSTS):
        found = 0
        for k, (instant, direction) in enumerate(driver_edges(burst)):
            expected = instant + steady[direction]
            times = found_times[direction]
            near = times[np.abs(times - expected) < TCK / 4]
            if near.size == 1:
                found += 1
                shifts[(burst, k)] = near[0] - expected
            else:
                faults.append(f"burst {burst} edge {k}: {near.size} crossings")
        counts.append(found)

        # Look for crossings besides the edges from the toggling preamble to the postamble
        first = driver_edges(burst)[0][0] + steady[1]
        inside = [np.sum((times > first - TCK / 2) & (times < first + 9 * TCK))
                  for times in found_times.values()]
        if sum(inside) != found:
            faults.append(f"burst {burst}: {sum(inside) - found} crossings besides the edges")
    log(f"{name}: edges per burst {counts}")
    if faults:
        raise MeasureError(f"{name}: " + "; ".join(faults))
    return shifts, counts


def steady_delay(time, wave, level, sense, pad, name, from_driver=False):
    """Mean delay of the settled edges by strobe direction, from the pad crossings or, with
    from_driver, from the driver instants. Each output edge is the first after its pad crossing,
    so the route and the receiver may each take up to a tCK."""
    delay = {}
    for direction in (1, -1):
        lags = []
        outputs = crossings(time, wave, level, sense * direction)
        starts = crossings(time, pad, 0.0, direction)
        for burst in range(BURSTS):
            for k in STEADY:
                instant, edge = driver_edges(burst)[k]
                if edge != direction:
                    continue
                start = first_after(starts, instant, "pad")
                lags.append(first_after(outputs, start, name) - (instant if from_driver else start))
        delay[direction] = float(np.mean(lags))
        if np.ptp(lags) > 0.1 * TCK:
            raise MeasureError(f"{name}: settled delays spread {np.ptp(lags) * 1e12:.0f} ps")
    return delay


def analyse(path, vdd):
    """Figures of one run from its waveforms."""
    waves = read_waves(path, ["vd", "dqs", "dqs_b", "pre", "strobe", "open"])
    time, half = waves["time"], vdd / 2
    figures = {}

    # Time the receiver from pad crossings
    rx = steady_delay(time, waves["dqs"], half, 1, waves["vd"], "dqs")
    rxb = steady_delay(time, waves["dqs_b"], half, -1, waves["vd"], "dqs_b")
    figures["dqs_rx_delay_ps"] = 1e12 * max(rx[1], rx[-1], rxb[1], rxb[-1])
    figures["dqs_rx_dcd_ps"] = 1e12 * abs(rx[1] - rx[-1])
    figures["dqs_rx_dcd_b_ps"] = 1e12 * abs(rxb[1] - rxb[-1])

    # Match every edge of both bursts against the steady delay from the driver
    edges = {}
    for name, sense in (("dqs", 1), ("dqs_b", -1)):
        total = steady_delay(time, waves[name], half, sense, waves["vd"], name, from_driver=True)
        shifts, counts = burst_edges(time, waves[name], half, sense, total, name)
        edges[name] = (shifts, counts, total)
    shifts = edges["dqs"][0]
    figures["dqs_rx_edges"] = min(edges["dqs"][1] + edges["dqs_b"][1])
    figures["dqs_rx_first_edge_shift_ps"] = 1e12 * max(abs(shifts[(b, k)]) for b in range(BURSTS)
                                                       for k in DATA)
    figures["dqs_rx_preamble_edge_shift_ps"] = 1e12 * max(abs(shifts[(b, k)])
                                                          for b in range(BURSTS) for k in (0, 1))
    for k in range(6):
        worst = max((shifts[(b, k)] for b in range(BURSTS)), key=abs)
        log(f"edge {k} moves {worst * 1e12:+.1f} ps")

    # Time pre against the pads in each burst
    lows = crossings(time, waves["vd"], PRE_LEVEL, -1)
    pre_up = crossings(time, waves["pre"], half, 1)
    pre_down = crossings(time, waves["pre"], half, -1)
    delays, leads, holds, idle = [], [], [], []
    for burst in range(BURSTS):
        start = TSTART + burst * TBURST
        low = first_after(lows, start, "pad low")
        up = first_after(pre_up, start, "pre rise")
        delays.append(up - low)
        first_rise = driver_edges(burst)[0][0] + edges["dqs"][2][1] + shifts[(burst, 0)]
        leads.append(first_rise - up)
        down = first_after(pre_down, up, "pre fall")
        holds.append(down - up)
        if down > start + 17 * TCK:
            raise MeasureError(f"pre stays high into the idle after burst {burst}")
        ends = time > start + 17 * TCK
        ends &= time < start + TBURST - TCK
        idle.append(float(np.max(waves["pre"][ends])))
    before = time < TSTART
    idle.append(float(np.max(waves["pre"][before])))
    figures["dqs_rx_pre_delay_ns"] = 1e9 * max(delays)
    figures["dqs_rx_pre_lead_ns"] = 1e9 * min(leads)
    figures["dqs_rx_pre_hold_ns"] = 1e9 * min(holds)
    figures["dqs_rx_pre_idle_v"] = max(idle)
    if figures["dqs_rx_pre_idle_v"] > half:
        raise MeasureError("pre is high in the idle")
    return figures


def measure_sweep(corner, run_root):
    """Switching points of dqs and pre on slow sweeps of the input, both ways."""
    folder = Path(run_root) / f"dqs_rx_sweep_{corner}"
    times = [f"dqs_rx_sweep_{name}_ns" for name in SWEEP_WINDOWS]
    printed = run_deck(BENCH / "dqs_rx_sweep.sp", folder, corner, expect=SWEEP + times)
    for name, (start, stop) in SWEEP_WINDOWS.items():
        when = printed[f"dqs_rx_sweep_{name}_ns"]
        if not start < when < stop:
            raise MeasureError(f"{name.replace('_', ' ')} at {when:.2f} ns, outside the slow ramp "
                               f"from {start:g} to {stop:g} ns")
    figures = {name: printed[name] for name in SWEEP}
    width = printed["dqs_rx_dqs_rise_mv"] - printed["dqs_rx_dqs_fall_mv"]
    if width < 0:
        raise MeasureError(f"dqs rises at {printed['dqs_rx_dqs_rise_mv']:.2f} mV, below its fall "
                           f"at {printed['dqs_rx_dqs_fall_mv']:.2f} mV")
    # The model switches dqs a half width either side of zero and pre at the mean of its two points
    figures["dqs_rx_hysteresis_v"] = width / 2 * 1e-3
    figures["dqs_rx_offset_mv"] = (printed["dqs_rx_dqs_rise_mv"] + printed["dqs_rx_dqs_fall_mv"]) / 2
    figures["dqs_rx_pre_threshold_v"] = (printed["dqs_rx_pre_rise_mv"]
                                         + printed["dqs_rx_pre_fall_mv"]) / 2 * 1e-3
    figures["dqs_rx_pre_hysteresis_mv"] = (printed["dqs_rx_pre_fall_mv"]
                                           - printed["dqs_rx_pre_rise_mv"]) / 2
    log(f"{corner}: dqs switches at {printed['dqs_rx_dqs_fall_mv']:+.2f} and "
        f"{printed['dqs_rx_dqs_rise_mv']:+.2f} mV, pre at {printed['dqs_rx_pre_rise_mv']:.1f} and "
        f"{printed['dqs_rx_pre_fall_mv']:.1f} mV")
    return figures


def measure(corner, run_root, term_code=None):
    """Delay, duty cycle, edge shifts, pre timing and supply current at one corner."""
    code = TERM_CODE[CORNERS[corner]["res"]] if term_code is None else term_code
    params = {"term_code": int(code)}
    log(f"two bursts through the 6 dB route at {corner}")
    folder = Path(run_root) / f"dqs_rx_tran_{corner}"
    result = run_deck(BENCH / "dqs_rx_tran.sp", folder, corner, params, expect=FIGURES + PARKED)
    figures = {name: float(result[name]) for name in FIGURES}
    figures["dqs_rx_pd_out_v"] = max(result[name] for name in PARKED)
    figures.update(analyse(folder / "dqs_rx_tran.txt", CORNERS[corner]["vdd"]))
    figures.update(measure_sweep(corner, run_root))
    for name, value in figures.items():
        log(f"{name} = {value:.4g}")
    if figures["dqs_rx_edges"] != EDGES:
        raise MeasureError(f"only {figures['dqs_rx_edges']:.0f} of {EDGES} edges reach the gate")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the dqs_rx bench at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run-root", default=str(ROOT / "build" / "run" / "dqs_rx"))
    args = parser.parse_args()
    for name, value in measure(args.corner, args.run_root).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
