"""CTLE bench driver."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen import ctle_target  # noqa: E402
from dolmen import spice  # noqa: E402
from dolmen.spice import run_deck  # noqa: E402

BENCH = Path(__file__).resolve().parent
CODES = range(ctle_target.CODES)
COMPRESSION_CODES = (0, 15)
SWITCHES = range(4)
# DQ 300 mV below Vref, at Vref and 300 mV above
SWITCH_LEVELS = range(3)


def log(message):
    print(f"ctle: {message}", file=sys.stderr, flush=True)


def measure_fit(corner, run_root):
    """The AC response of every code, which the model's fit takes."""
    return measure(corner, run_root, with_tran=False)


def measure(corner, run_root, with_tran=True):
    run_root = Path(run_root)
    figures = {}
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run the response of every code
    log(f"AC response of 16 codes at {corner}")
    ac_dir = run_root / f"ctle_ac_{corner}"
    printed = run_deck(BENCH / "ctle_ac.sp", ac_dir, corner,
                       expect=[f"ctle_{kind}_db_code{code}" for code in CODES for kind in ("dc", "1ghz")]
                       + ["ctle_output_pole_ghz", "ctle_op_cm_v"])
    figures["ctle_output_pole_ghz"] = printed["ctle_output_pole_ghz"]
    figures["ctle_op_cm_v"] = printed["ctle_op_cm_v"]

    # Compare each code with its target, gain included
    errors, peaks, peak_errors = {}, {}, {}
    for code in CODES:
        freq, values = ctle_target.load_response(ac_dir / f"ctle_ac_code{code}")
        result = ctle_target.fit(code, freq, values)
        corners = ctle_target.fit_poles_zeros(code, freq, values)
        dc_db = float(20 * ctle_target.np.log10(abs(values[0])))
        if abs(dc_db - printed[f"ctle_dc_db_code{code}"]) > 0.05:
            raise RuntimeError(f"code {code}: DC gain of the file and the deck disagree")
        peak_1ghz = printed[f"ctle_1ghz_db_code{code}"] - printed[f"ctle_dc_db_code{code}"]
        if abs(peak_1ghz - result["peaking_db"]) > 0.05:
            raise RuntimeError(f"code {code}: peaking of the file and the deck disagree")
        errors[code] = result["error_db"]
        peaks[code] = result["peaking_db"]
        peak_errors[code] = abs(result["peaking_error_db"])
        figures[f"ctle_fit_code{code}_db"] = result["error_db"]
        figures[f"ctle_peak_code{code}_db"] = result["peaking_db"]
        figures[f"ctle_peak_target_code{code}_db"] = result["target_peaking_db"]
        figures[f"ctle_peak_error_code{code}_db"] = result["peaking_error_db"]
        figures[f"ctle_dc_gain_code{code}_db"] = dc_db
        for name in ("z1", "p1", "p2", "zlf", "plf"):
            figures[f"ctle_{name}_code{code}_mhz"] = corners[f"{name}_hz"] / 1e6
        figures[f"ctle_fit_delay_code{code}_ps"] = corners["delay_ps"]
        figures[f"ctle_delay_code{code}_ps"] = ctle_target.group_delay_ps(freq, values)
        log(f"code {code:2d}: peaking {result['peaking_db']:.2f} dB against {result['target_peaking_db']:.2f}, "
            f"curve {result['signed_error_db']:+.2f} dB at {result['worst_hz'] / 1e6:.0f} MHz, "
            f"DC {dc_db:.2f} dB, delay {figures[f'ctle_delay_code{code}_ps']:.0f} ps, "
            f"Z1 {corners['z1_hz'] / 1e6:.0f} MHz")
    worst_code, worst_error = ctle_target.worst(errors)
    figures["ctle_fit_max_db"] = worst_error
    figures["ctle_peak_error_max_db"] = ctle_target.worst(peak_errors)[1]
    figures["ctle_monotonic"] = 1.0 if ctle_target.rising(peaks) else 0.0
    # The row holds the top-code gain of the extracted CTLE, so the schematic's goes apart
    schematic = spice.cell_is_schematic((ac_dir / "cells.spice").read_text(), "ctle")
    view = "schematic" if schematic else "extracted layout"
    figures["ctle_top_gain_schematic_db" if schematic else "ctle_top_gain_db"] = \
        figures["ctle_peak_code15_db"]
    log(f"worst curve error {worst_error:.2f} dB at code {worst_code}, worst peaking error "
        f"{figures['ctle_peak_error_max_db']:.2f} dB, rising {figures['ctle_monotonic']:.0f}, "
        f"top-code gain {figures['ctle_peak_code15_db']:.2f} dB on the {view}")

    if not with_tran:
        return figures

    # Run pin current, compression, supply current and common mode
    log(f"pin current, compression and common mode at {corner}")
    tran = run_deck(BENCH / "ctle_tran.sp", run_root / f"ctle_tran_{corner}", corner,
                    expect=["ctle_pin_dq_ua", "ctle_pin_vref_ua", "ctle_idd_ma", "ctle_cm_v"]
                    + [f"ctle_compression_db_code{code}" for code in COMPRESSION_CODES]
                    + [f"ctle_compression_1ghz_db_code{code}" for code in COMPRESSION_CODES]
                    + [f"ctle_tail_low_v_code{code}" for code in COMPRESSION_CODES])
    figures["ctle_pin_dq_ua"] = tran["ctle_pin_dq_ua"]
    figures["ctle_pin_vref_ua"] = tran["ctle_pin_vref_ua"]
    figures["ctle_pin_ua"] = max(tran["ctle_pin_dq_ua"], tran["ctle_pin_vref_ua"])
    figures["ctle_idd_ma"] = tran["ctle_idd_ma"]
    figures["ctle_cm_v"] = tran["ctle_cm_v"]
    compression = {code: tran[f"ctle_compression_db_code{code}"] for code in COMPRESSION_CODES}
    figures["ctle_compression_db"] = ctle_target.worst(compression)[1]
    compression = {code: tran[f"ctle_compression_1ghz_db_code{code}"] for code in COMPRESSION_CODES}
    figures["ctle_compression_1ghz_db"] = ctle_target.worst(compression)[1]
    figures["ctle_tail_low_v"] = min(tran[f"ctle_tail_low_v_code{code}"] for code in COMPRESSION_CODES)
    log(f"pin current {figures['ctle_pin_ua']:.3g} uA, idd {figures['ctle_idd_ma']:.2f} mA, "
        f"common mode {figures['ctle_cm_v']:.3f} V, compression {figures['ctle_compression_db']:.2f} dB "
        f"at 250 MHz, {figures['ctle_compression_1ghz_db']:.2f} dB at 1 GHz")

    # Take each switch's spread over the DQ swing, on the schematic alone
    # Extraction renumbers the CTLE's devices, so the switches' own conductance cannot be probed
    # there; the extracted CTLE's codes are judged on its AC response above.
    if schematic:
        switch = run_deck(BENCH / "ctle_switch.sp", run_root / f"ctle_switch_{corner}", corner,
                          expect=[f"ctle_switch_ron_leg{leg}_{level}" for leg in SWITCHES
                                  for level in SWITCH_LEVELS])
        spreads = {}
        for leg in SWITCHES:
            ohms = [switch[f"ctle_switch_ron_leg{leg}_{level}"] for level in SWITCH_LEVELS]
            spreads[leg] = ctle_target.spread_pct(ohms)
            figures[f"ctle_switch_ron_leg{leg}_ohm"] = ohms[1]
            log(f"leg {leg} switch: {ohms[0]:.0f}, {ohms[1]:.0f} and {ohms[2]:.0f} ohm with DQ low, "
                f"at Vref and high, spread {spreads[leg]:.1f} %")
        worst_leg, figures["ctle_switch_ron_spread_pct"] = ctle_target.worst(spreads)
        log(f"worst switch spread {figures['ctle_switch_ron_spread_pct']:.1f} % on leg {worst_leg}")
    else:
        log("switch on-resistance not run: it is a schematic figure, and this CTLE is extracted")
    log(f"output pole {figures['ctle_output_pole_ghz']:.2f} GHz")

    missing = [name for name, value in figures.items() if not ctle_target.np.isfinite(value)]
    if missing:
        raise RuntimeError(f"figures not finite: {', '.join(missing)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"CPU time of the simulations at {corner}: "
        f"{used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.1f} s")
    return figures


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Measure the CTLE at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "run"))
    args = parser.parse_args()
    for name, value in measure(args.corner, args.dir).items():
        print(f"{name} = {value:.6g}")
