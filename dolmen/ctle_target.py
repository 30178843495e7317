"""CTLE target curve and fit."""

import numpy as np

BAUD_SCALE = 26.5625
CODES = 16
P1_HZ = 1.0e9
P2_HZ = 14.1e9 / BAUD_SCALE
PLF_HZ = 1.2e9 / BAUD_SCALE
FIT_BAND_HZ = (1.0e6, 2.0e9)
DC_LIMIT_HZ = 1.0e6

# Z1 of the CL120E table in "Initial C2M Results and Choice of CTLE", GHz at 26.5625 GBd, 1.5 to 9 dB
TABLE_Z1_GHZ = (9.248465, 9.069645, 8.640319, 8.255665, 7.906766, 7.58765, 7.076858, 6.614781,
                6.193091, 5.805801, 5.448395, 5.117337, 4.809777, 4.523367, 4.256129, 4.006377)


def peaking_db(code):
    check_code(code)
    return 1.5 + 0.5 * code


def shelf_db(code):
    return 0.25 * max(0.0, peaking_db(code) - 3.0)


def poles_zeros(code):
    """Return G and the corner frequencies (Hz) of one code."""
    peaking = peaking_db(code)
    return dict(g=10 ** (-peaking / 20), p1_hz=P1_HZ, p2_hz=P2_HZ, plf_hz=PLF_HZ,
                z1_hz=TABLE_Z1_GHZ[code] * 1e9 / BAUD_SCALE,
                zlf_hz=PLF_HZ * 10 ** (-shelf_db(code) / 20))


def check_code(code):
    if int(code) != code or not 0 <= code < CODES:
        raise ValueError(f"CTLE code {code!r} is not 0 to {CODES - 1}")


def response(code, freq_hz):
    """Complex target response H(j 2 pi f) of one code."""
    pz = poles_zeros(code)
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    w = {k: 2 * np.pi * v for k, v in pz.items() if k.endswith("_hz")}
    scale = pz["g"] * w["p1_hz"] * w["p2_hz"] * w["plf_hz"] / (w["z1_hz"] * w["zlf_hz"])
    return (scale * (s + w["z1_hz"]) / ((s + w["p1_hz"]) * (s + w["p2_hz"]))
            * (s + w["zlf_hz"]) / (s + w["plf_hz"]))


def magnitude_db(values):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        values = np.abs(values)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("response must be a finite, nonzero 1-D array")
    return 20 * np.log10(values)


def peaking_of(freq_hz, values):
    """Gain at 1 GHz over DC (dB), DC taken as the lowest point, at or below 1 MHz."""
    freq = np.asarray(freq_hz, dtype=float)
    gain_db = magnitude_db(values)
    check_grid(freq, gain_db, (DC_LIMIT_HZ, P1_HZ))
    at_1ghz = np.interp(np.log10(P1_HZ), np.log10(freq), gain_db)
    return float(at_1ghz - gain_db[0])


def check_grid(freq, gain_db, band):
    if freq.shape != gain_db.shape or freq.size < 2:
        raise ValueError("frequency and response differ in length or are too short")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise ValueError(f"response covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not {band[0]:.3g} to {band[1]:.3g} Hz")


def fit(code, freq_hz, values, band=FIT_BAND_HZ):
    """Compare a measured response of one code with its target, gain included.

    The error is the largest difference in dB over the band, with no flat gain taken out: a
    stage that is right only up to a gain is wrong by that gain. It is measured on a
    200-point logarithmic grid so that it does not depend on the simulator's frequency points.
    """
    freq = np.asarray(freq_hz, dtype=float)
    gain_db = magnitude_db(values)
    check_grid(freq, gain_db, band)
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 200)
    measured = np.interp(np.log10(grid), np.log10(freq), gain_db)
    error = measured - magnitude_db(response(code, grid))
    worst_at = int(np.argmax(np.abs(error)))
    peaking = peaking_of(freq, values)
    target_peaking = peaking_of(grid, response(code, grid))
    return dict(error_db=float(abs(error[worst_at])), signed_error_db=float(error[worst_at]),
                worst_hz=float(grid[worst_at]), peaking_db=peaking, target_peaking_db=target_peaking,
                peaking_error_db=peaking - target_peaking)


def group_delay_ps(freq_hz, values, at_hz=P1_HZ):
    """Group delay (ps) of a complex response at one frequency, from its unwrapped phase."""
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(values)
    if not np.iscomplexobj(values):
        raise ValueError("a group delay needs the complex response")
    check_grid(freq, magnitude_db(values), (at_hz, at_hz))
    phase = np.unwrap(np.angle(values))
    delay = -np.gradient(phase, 2 * np.pi * freq)
    return float(np.interp(np.log10(at_hz), np.log10(freq), delay) * 1e12)


def rising(peaks):
    """True when the peaking rises strictly from each code to the next."""
    peaks = [peaks[code] for code in sorted(peaks)]
    return bool(len(peaks) > 1 and np.all(np.diff(peaks) > 0))


def load_response(path):
    """Read an ngspice wrdata file of frequency, real part and imaginary part.

    Lines that begin with # are comments.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#") or (not rows and fields[0] == "frequency"):
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError as exc:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from exc
            if len(values) != 3:
                raise ValueError(f"{path}:{number}: expected 3 columns, found {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no response")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def spread_pct(values):
    """Spread of positive values, largest over smallest less one, in percent."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a spread needs at least two values")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a spread needs finite, positive values")
    return float((values.max() / values.min() - 1) * 100)


def worst(errors):
    """Return the code and value of the largest fit error in a code-to-error mapping."""
    if not errors:
        raise ValueError("no fit errors")
    code = max(errors, key=lambda key: errors[key])
    return code, errors[code]


def fit_poles_zeros(code, freq_hz, values, band=FIT_BAND_HZ):
    """Fit the target's form to a measured complex response, on magnitude and phase.

    The form is K (s + Z1)(s + ZLF) / ((s + P1)(s + P2)(s + PLF)) times a pure delay, which
    carries the phase of the stage's poles above the band. Returns the corners in Hz, the DC
    gain and the delay, starting from the code's target.
    """
    from scipy.optimize import least_squares

    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(values)
    if not np.iscomplexobj(values):
        raise ValueError("a pole-zero fit needs the complex response")
    check_grid(freq, magnitude_db(values), band)
    inside = (freq >= band[0]) & (freq <= band[1])
    freq, values = freq[inside], values[inside]
    s = 2j * np.pi * freq
    names = ("z1_hz", "zlf_hz", "p1_hz", "p2_hz", "plf_hz")
    start = poles_zeros(code)

    def model(params):
        z1, zlf, p1, p2, plf = 2 * np.pi * np.exp(params[:5])
        shape = (s + z1) * (s + zlf) / ((s + p1) * (s + p2) * (s + plf))
        dc = z1 * zlf / (p1 * p2 * plf)
        return np.exp(params[5]) * shape / dc * np.exp(-s * params[6] * 1e-12)

    def residual(params):
        ratio = np.log(model(params) / values)
        return np.concatenate([ratio.real, ratio.imag])

    first = np.concatenate([np.log([start[name] for name in names]), [np.log(abs(values[0])), 0.0]])
    low = np.concatenate([np.full(5, np.log(1e5)), [-np.inf, -1000.0]])
    high = np.concatenate([np.full(5, np.log(1e11)), [np.inf, 1000.0]])
    result = least_squares(residual, first, bounds=(low, high), x_scale="jac")
    if not result.success:
        raise ValueError(f"pole-zero fit of code {code} did not converge: {result.message}")
    corners = dict(zip(names, np.exp(result.x[:5])))
    ratio = np.log(model(result.x) / values)
    return dict(corners, dc_gain=float(np.exp(result.x[5])), delay_ps=float(result.x[6]),
                residual_db=float(np.max(np.abs(ratio.real)) * 20 / np.log(10)))
