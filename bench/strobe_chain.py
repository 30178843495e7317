"""Strobe chain bench driver."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import esd, term  # noqa: E402
from dolmen import eye, stimulus  # noqa: E402
from dolmen.spice import CORNERS, LAST_RUN, run_deck  # noqa: E402

DECK = ROOT / "bench" / "strobe_chain_tran.sp"
UI = stimulus.UI
CTLE_CODE = 8
PAD_NEAR_FF = 200.0
DRIVER_NODES = {"dq": "drv_dq", "dqs_t": "drv_dqs_t", "dqs_c": "drv_dqs_c", "arm": "arm_src",
                "clr": "clr_src"}
VECTORS = ["v(dq)", "v(vref)", "v(dqs_t)", "v(dqs_c)", "v(outp)", "v(outn)", "v(ck)", "v(ckb)"]

# Runs at tt for the lag's drift: supply 5 % up and down, and 105 C
DRIFT = {"vdd_hi": {"vdd_scale": 1.05}, "vdd_lo": {"vdd_scale": 0.95}, "hot": {"temp": 105}}


def log(message):
    print(f"[strobe_chain] {message}", file=sys.stderr, flush=True)


def crossings(t, wave, level, rising):
    """Interpolated crossings of a level in one direction."""
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    v0, v1 = wave[index], wave[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def first_after(times, start, stop, what):
    found = times[(times >= start) & (times < stop)]
    if found.size == 0:
        raise RuntimeError(f"no {what} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def read_waves(path):
    named = {name.lower(): values for name, values in eye.read_columns(path).items()}
    missing = [vector for vector in ["time"] + VECTORS if vector not in named]
    if missing:
        raise RuntimeError(f"{path} has no {', '.join(missing)}")
    t = named["time"]
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], {vector: named[vector][keep] for vector in VECTORS}


def chain_figures(sched, t, waves, vdd):
    """Insertion, DQ path delay and lag of one burst from the pad crossings."""
    burst = sched.bursts[0]
    strobe = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    data = waves["v(dq)"] - waves["v(vref)"]
    ctle = waves["v(outp)"] - waves["v(outn)"]

    # Find the route's delay on the first toggling edge after the static preamble
    strobe_up = crossings(t, strobe, 0.0, True)
    strobe_down = crossings(t, strobe, 0.0, False)
    route = first_after(strobe_up, burst.edges[0], burst.edges[0] + 2e-9,
                        "DQS pad crossing after the static preamble") - burst.edges[0]

    # Match each strobe edge at the far end with its pad crossing
    pad_edges = []
    for edge, rising in zip(burst.edges, burst.rising):
        times = strobe_up if rising else strobe_down
        pad_edges.append(first_after(times, edge + route - UI / 2, edge + route + UI / 2,
                                     f"DQS pad {'rise' if rising else 'fall'}"))
    pad_edges = np.array(pad_edges)

    # Strobe edges at the slicers, ck for rising pad edges and ckb for falling ones
    ck = crossings(t, waves["v(ck)"], vdd / 2, True)
    ckb = crossings(t, waves["v(ckb)"], vdd / 2, True)
    window = (burst.edges[0] - 1e-9, burst.edges[-1] + 6e-9)
    seen = np.sort(np.concatenate([ck, ckb]))
    seen = seen[(seen >= window[0]) & (seen < window[1])]
    on_ck = np.isin(seen, ck)
    if seen.size > len(burst.edges) or np.any(on_ck[1:] == on_ck[:-1]):
        raise RuntimeError(f"{seen.size} strobe edges at the slicers, out of turn or more than "
                           f"{len(burst.edges)}")
    lost = len(burst.edges) - seen.size
    if seen.size < stimulus.BURST_LENGTH:
        raise RuntimeError(f"only {seen.size} strobe edges reach the slicers, a data edge is missing")
    if lost:
        log(f"the first {lost} strobe edges of the preamble do not reach the slicers")
    clock_edges = seen[-stimulus.BURST_LENGTH:]
    data_pad = pad_edges[-stimulus.BURST_LENGTH:]
    on_ck = on_ck[-stimulus.BURST_LENGTH:]
    if not np.array_equal(on_ck, burst.rising[-stimulus.BURST_LENGTH:]):
        raise RuntimeError("the data edges at the slicers do not alternate as at the pad")
    insertion = clock_edges - data_pad

    # DQ pad crossings at each change of bit, and the CTLE output's zero crossing after each
    bits = burst.bits.astype(int)
    level_before = np.concatenate(([1], bits[:-1]))
    dq_pad, dq_out, dq_skew = [], [], []
    for k in np.flatnonzero(bits != level_before):
        rising = bool(bits[k])
        start = burst.bit_starts[k] + route
        pad = first_after(crossings(t, data, 0.0, rising), start - UI / 2, start + UI / 2,
                          f"DQ pad crossing of bit {k}")
        # The CTLE's peaking can carry its output across zero a little before the pad's
        out = first_after(crossings(t, ctle, 0.0, rising), pad - UI / 2, pad + 1.5 * UI,
                          f"CTLE output crossing of bit {k}")
        dq_pad.append(pad)
        dq_out.append(out)
        dq_skew.append(pad - pad_edges[len(burst.edges) - stimulus.BURST_LENGTH + k])
    if not dq_pad:
        raise RuntimeError("the burst has no change of bit at the DQ pad")
    dq_delay = float(np.mean(np.array(dq_out) - np.array(dq_pad)))
    skew = float(np.mean(dq_skew))

    # Lag from each bit's start at the slicer input to its own strobe edge
    bit_start_slicer = data_pad + skew + dq_delay
    lag = clock_edges - bit_start_slicer
    return {
        "strobe_insertion_ps": float(np.mean(insertion)) * 1e12,
        "strobe_insertion_spread_ps": float(np.ptp(insertion)) * 1e12,
        "dq_path_delay_ps": dq_delay * 1e12,
        "dq_path_delay_spread_ps": float(np.ptp(np.array(dq_out) - np.array(dq_pad))) * 1e12,
        "dq_dqs_pad_skew_ps": skew * 1e12,
        "strobe_lag_ps": float(np.mean(lag)) * 1e12,
        "strobe_lag_ui": float(np.mean(lag)) / UI,
        "strobe_lag_spread_ps": float(np.ptp(lag)) * 1e12,
        "strobe_edges_seen": float(seen.size),
        "strobe_edges_lost": float(lost),
        "dq_pad_edges": float(len(dq_pad)),
    }


def run_chain(corner, folder, params, temp=None):
    """One burst from the pads at one corner, with its figures."""
    vdd = CORNERS[corner]["vdd"] * params.pop("vdd_scale", 1.0)
    run = dict(params)
    if vdd != CORNERS[corner]["vdd"]:
        run["vdd"] = f"{vdd:.4g}"
    sched = stimulus.read_schedule(1, vdd="{vdd}")
    run["tstop"] = f"{sched.stop:.4g}"
    temp_line = f".temp {temp}\n" if temp is not None else "* the corner's own temperature\n"
    files = {"stim.spice": sched.sources(DRIVER_NODES), "temp.spice": temp_line}
    run_deck(DECK, folder, corner, run, files=files, expect=["chain_tstop"], timeout=3600)
    cpu = LAST_RUN.cpu
    t, waves = read_waves(Path(folder) / "chain.dat")
    figures = chain_figures(sched, t, waves, vdd)
    figures["strobe_chain_cpu_s"] = cpu
    return figures


def chain_params(corner, run_root, term_code=None, esd_cap_ff=None):
    """Codes and pad capacitance of the chain runs at one corner.

    The blocks and lane benches pass the termination code and the ESD's capacitance that they
    measured; run alone, the chain measures them itself.
    """
    run_root = Path(run_root)
    if term_code is None:
        term_code = term.measure(corner, run_root / "term")["term_code"]
    if esd_cap_ff is None:
        esd_cap_ff = esd.measure("tt", run_root / "esd")["esd_cap_ff"]
    cpad_near = PAD_NEAR_FF - esd_cap_ff
    if cpad_near <= 0:
        raise RuntimeError("the ESD's capacitance exceeds the 200 fF of pad and ESD")
    return {"term_code": int(term_code), "ctle_code": CTLE_CODE, "delay_code": 0,
            "cpad_near": f"{cpad_near:.4g}f"}


def measure(corner, run_root, drift=None, workers=2):
    """Strobe insertion, DQ path delay and lag at code 0, and at tt the lag's drift."""
    drift = corner == "tt" if drift is None else drift
    figures = measure_code0(corner, run_root)
    if drift:
        figures.update(drift_shifts(measure_drift(corner, run_root, workers),
                                    figures["strobe_lag_ps"], corner))
    return figures


def drift_shifts(lags, lag_ps, corner):
    """The lag's shift in each drift run, from its lags and the lag at the corner itself."""
    figures = {}
    for name, lag in lags.items():
        figures[f"strobe_lag_shift_{name}_ps"] = lag - lag_ps
        log(f"{corner}: {name} moves the lag by {lag - lag_ps:+.1f} ps")
    return figures


def measure_code0(corner, run_root, params=None):
    """Strobe insertion, DQ path delay and lag at code 0, from one burst at the pads."""
    started = time.time()
    run_root = Path(run_root)
    if params is None:
        log(f"termination code and pad capacitance at {corner}")
        params = chain_params(corner, run_root)
    log(f"{corner}: one burst from the pads, term code {params['term_code']}, CTLE code {CTLE_CODE}")
    figures = run_chain(corner, run_root / f"strobe_chain_{corner}", dict(params))
    log(f"{corner}: lag {figures['strobe_lag_ps']:.0f} ps ({figures['strobe_lag_ui']:.2f} UI), "
        f"insertion {figures['strobe_insertion_ps']:.0f} ps, DQ path {figures['dq_path_delay_ps']:.0f} ps")
    log(f"{corner}: done in {time.time() - started:.0f} s")
    return figures


def measure_drift(corner, run_root, workers=2, params=None):
    """The lag at VDD 5 % up and down and at 105 C, in ps, by the name of each run."""
    run_root = Path(run_root)
    params = params or chain_params(corner, run_root)

    def one(name):
        setting = dict(DRIFT[name])
        temp = setting.pop("temp", None)
        log(f"{corner}: drift run {name}")
        return name, run_chain(corner, run_root / f"strobe_chain_{corner}_{name}",
                               dict(params, **setting), temp)

    # A few runs at a time, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return {name: shifted["strobe_lag_ps"] for name, shifted in pool.map(one, DRIFT)}


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Strobe chain from the pads at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--dir", default=str(ROOT / "build" / "run" / "strobe_chain"))
    parser.add_argument("--no-drift", action="store_true", help="skip the drift runs at tt")
    parser.add_argument("--workers", type=int, default=2, help="drift runs side by side")
    args = parser.parse_args()
    result = measure(args.corner, args.dir, drift=False if args.no_drift else None,
                     workers=args.workers)
    for key, value in result.items():
        print(f"{key} = {value:.6g}", flush=True)
