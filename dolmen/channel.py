"""Route models and pulse-response checks."""

import re
import sys
from pathlib import Path

import numpy as np

PORT_OHM = 40.0

# Physical line the ladder is fitted to, per mm
LINE = dict(z0=40.0, delay=7e-12, rdc=0.3, tand=0.02, loss_db=6.0, length=30.0, at=1e9)

# Ladder layout
SKIN_CORNERS = (0.01e9, 0.06e9, 0.35e9, 2e9, 12e9)
DIELECTRIC_CORNER = 3e9
LADDER_SHARE = 0.4


class ChannelError(ValueError):
    pass


def _chain(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ijf,jkf->ikf", total, stage)
    return total


def _series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def _shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def _delay(freq, delay, z0):
    phase = 2 * np.pi * freq * delay
    return np.array([[np.cos(phase) + 0j, 1j * z0 * np.sin(phase)],
                     [1j * np.sin(phase) / z0, np.cos(phase) + 0j]])


def s21_from_abcd(abcd, port_ohm=PORT_OHM):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2.0 / (a + b / port_ohm + c * port_ohm + d)


def line_s21(freq, length, rs, line=LINE):
    """S21 of the distributed line with DC, skin and dielectric loss."""
    freq = np.asarray(freq, float)
    omega = 2 * np.pi * freq
    inductance = line["z0"] * line["delay"]
    capacitance = line["delay"] / line["z0"]
    z = line["rdc"] + rs * np.sqrt(1j * freq / 1e9) + 1j * omega * inductance
    y = 1j * omega * capacitance * (1 - 1j * line["tand"])
    gamma, zc = np.sqrt(z * y) * length, np.sqrt(z / y)
    return s21_from_abcd(np.array([[np.cosh(gamma), zc * np.sinh(gamma)],
                                   [np.sinh(gamma) / zc, np.cosh(gamma)]]))


def ladder_s21(freq, length, cells, per_mm):
    """S21 of the ladder of T cells followed by the lossless delay line."""
    freq = np.asarray(freq, float)
    omega = 2 * np.pi * freq
    cell = length / cells
    skin = sum(r * 1j * omega * (r / (2 * np.pi * fc)) / (r + 1j * omega * r / (2 * np.pi * fc))
               for r, fc in zip(per_mm["rskin"], SKIN_CORNERS))
    z = (per_mm["rdc"] + skin + 1j * omega * per_mm["l"]) * cell
    tau = 1 / (2 * np.pi * DIELECTRIC_CORNER)
    y = (1j * omega * per_mm["c"] + per_mm["gd"] * 1j * omega * tau / (1 + 1j * omega * tau)) * cell
    half = _series(z / 2)
    stages = [_chain(half, _shunt(y), half)] * cells
    return s21_from_abcd(_chain(*stages, _delay(freq, per_mm["td"] * length, per_mm["z0"])))


def loss_db(freq, s21, at=1e9):
    """Insertion loss in dB (positive) at one frequency, interpolated in dB."""
    freq = np.asarray(freq, float)
    mag = np.abs(np.asarray(s21))
    if freq.size < 2 or not freq[0] <= at <= freq[-1]:
        raise ChannelError(f"{at:g} Hz is outside the sweep")
    if np.any(mag <= 0) or not np.all(np.isfinite(mag)):
        raise ChannelError("S21 holds zero or non-finite points")
    return float(-np.interp(at, freq, 20 * np.log10(mag)))


def fit_ladder(line=LINE, cells=3):
    """Per-mm ladder values whose S21, delay removed, follows the line's."""
    from scipy.optimize import brentq, least_squares

    freq = np.concatenate([np.geomspace(1e6, 1e8, 60, endpoint=False), np.linspace(1e8, 5e9, 300)])
    length = line["length"]

    # Set the skin coefficient for the line's loss at the reference frequency
    rs = brentq(lambda r: -20 * np.log10(np.abs(line_s21([line["at"]], length, r, line)[0]))
                - line["loss_db"], 0.01, 20)
    target = line_s21(freq, length, rs, line)
    reference = line_s21([line["at"]], length, rs, line)

    def values(q):
        return dict(z0=line["z0"], rdc=line["rdc"], rskin=q[:-1], gd=q[-1],
                    l=line["z0"] * line["delay"] * LADDER_SHARE,
                    c=line["delay"] / line["z0"] * LADDER_SHARE,
                    td=line["delay"] * (1 - LADDER_SHARE))

    # Fit the magnitude, with the reference point weighted so that the loss lands exactly
    def residual(q):
        per_mm = values(q)
        model = ladder_s21(freq, length, cells, per_mm)
        at = ladder_s21([line["at"]], length, cells, per_mm)
        return np.concatenate([20 * np.log10(np.abs(model / target)),
                               [300 * 20 * np.log10(np.abs(at[0] / reference[0]))]])

    start = [0.5] * len(SKIN_CORNERS) + [1e-4]
    fit = least_squares(residual, start, bounds=([0.001] * len(SKIN_CORNERS) + [1e-6],
                                                 [5] * len(SKIN_CORNERS) + [1e-2]))
    per_mm = values(fit.x)

    # Move the delay line so the group delay matches too
    band = freq <= 4e9
    phase = np.unwrap(np.angle(ladder_s21(freq[band], length, cells, per_mm) / target[band]))
    slope, offset = np.polyfit(freq[band], phase, 1)
    per_mm["td"] += slope / (2 * np.pi) / length
    phase -= slope * freq[band] + offset
    model = ladder_s21(freq[band], length, cells, per_mm)
    per_mm["error_db"] = float(np.max(np.abs(20 * np.log10(np.abs(model / target[band])))))
    per_mm["error_deg"] = float(np.degrees(np.max(np.abs(phase))))
    per_mm["rs"] = rs
    return per_mm


def pulse_from_s21(freq, s21, ui, rise, start, dt, span):
    """Far-end pulse for a one-UI trapezoid (1 V behind a matched source) from S21 on a uniform grid.

    The trapezoid is ngspice's PULSE(0 1 start rise rise ui-rise), one UI wide at 50 %.
    The sweep must start at one grid step and run at that step. The DC point is taken as the real
    part of the first point.
    """
    freq = np.asarray(freq, float)
    s21 = np.asarray(s21, complex)
    if freq.size < 16 or s21.shape != freq.shape:
        raise ChannelError("S21 sweep is too short or not matched to its frequencies")
    step = freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6) or step <= 0:
        raise ChannelError("S21 sweep is not uniform from its first step")
    if not np.all(np.isfinite(s21)):
        raise ChannelError("S21 holds non-finite points")
    points = int(round(1 / (step * dt)))
    if freq[-1] < 0.5 / dt * 0.999:
        raise ChannelError("S21 sweep stops below the Nyquist frequency of the time step")

    # Build the source pulse and its spectrum
    grid = np.arange(points // 2 + 1) * step
    response = np.interp(grid, np.concatenate([[0.0], freq]), np.concatenate([[s21[0].real], s21.real])) \
        + 1j * np.interp(grid, np.concatenate([[0.0], freq]), np.concatenate([[0.0], s21.imag]))
    time = np.arange(points) * dt
    source = np.clip(np.minimum((time - start) / rise, (start + ui + rise - time) / rise), 0, 1)
    spectrum = np.fft.rfft(source)

    # The far end sees half of the source across a matched port
    wave = 0.5 * np.fft.irfft(spectrum * response, points)
    keep = time <= span
    return time[keep], wave[keep]


def cursors(time, wave, ui, pre=1, post=3):
    """Peak time and the pulse at the peak and at whole UIs around it."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.size < 8 or wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise ChannelError("pulse waveform is empty, garbled or not matched to its time")
    if np.any(np.diff(time) <= 0):
        raise ChannelError("pulse time is not increasing")
    peak = int(np.argmax(wave))
    if peak == 0 or peak == time.size - 1:
        raise ChannelError("pulse peak sits at the edge of the record")
    at = time[peak]
    offsets = np.arange(-pre, post + 1)
    points = at + offsets * ui
    if points[0] < time[0] or points[-1] > time[-1]:
        raise ChannelError("cursors run off the pulse record")
    return at, np.interp(points, time, wave)


def compare_pulses(reference, candidate, ui, pre=1, post=3):
    """Peak-time shift and worst cursor difference over the reference peak."""
    ref_at, ref_cursors = cursors(*reference, ui, pre, post)
    cand_at, cand_cursors = cursors(*candidate, ui, pre, post)
    peak = ref_cursors[pre]
    if peak <= 0:
        raise ChannelError("reference pulse has no positive peak")
    return dict(shift=cand_at - ref_at,
                error=float(np.max(np.abs(cand_cursors - ref_cursors)) / peak),
                peak=float(peak), candidate_peak=float(cand_cursors[pre]))


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ChannelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_route(path):
    """Per-mm ladder values from the .param lines of a route netlist."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = spice_number(value)
    names = ["route_rdc", "route_l", "route_c", "route_gd", "route_fd", "route_td"]
    names += [f"route_rs{k + 1}" for k in range(len(SKIN_CORNERS))]
    names += [f"route_fs{k + 1}" for k in range(len(SKIN_CORNERS))]
    missing = [name for name in names if name not in params]
    if missing:
        raise ChannelError(f"{path}: no {', '.join(missing)}")
    corners = tuple(params[f"route_fs{k + 1}"] for k in range(len(SKIN_CORNERS)))
    if not np.allclose(corners, SKIN_CORNERS) or not np.isclose(params["route_fd"], DIELECTRIC_CORNER):
        raise ChannelError(f"{path}: corner frequencies differ from the fitted ladder")
    return dict(z0=np.sqrt(params["route_l"] / params["route_c"]), rdc=params["route_rdc"],
                rskin=[params[f"route_rs{k + 1}"] for k in range(len(SKIN_CORNERS))],
                gd=params["route_gd"], l=params["route_l"], c=params["route_c"], td=params["route_td"])


def main():
    print(f"fitting a 3-cell ladder to {LINE['length']:g} mm of line, {LINE['loss_db']:g} dB at 1 GHz",
          file=sys.stderr)
    per_mm = fit_ladder()
    print(f"skin coefficient {per_mm['rs']:.5g} ohm/mm at 1 GHz", file=sys.stderr)
    print(f"fit error {per_mm['error_db']:.3f} dB, {per_mm['error_deg']:.2f} deg to 4 GHz", file=sys.stderr)

    # Print the per-mm values as the route netlist holds them
    print(f".param route_rdc={per_mm['rdc']:.5g}")
    print(f".param route_l={per_mm['l']:.5g} route_c={per_mm['c']:.5g}")
    for k, (r, corner) in enumerate(zip(per_mm["rskin"], SKIN_CORNERS), 1):
        print(f".param route_rs{k}={r:.5g} route_fs{k}={corner:.5g}")
    print(f".param route_gd={per_mm['gd']:.5g} route_fd={DIELECTRIC_CORNER:.5g}")
    print(f".param route_td={per_mm['td']:.5g}")


if __name__ == "__main__":
    main()
