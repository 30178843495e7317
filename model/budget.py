"""Link and energy budget."""

import argparse
import math
import sys

UI_PS = 500.0
TCK_NS = 1.0
WORD_CLOCK_NS = 8.0
BURST_NS = 8.0
MIN_GAP_TCK = 14

# Eye height at ss
FAR_END_SWING_MV = 570.0
ROUTE_AND_PAD_LOSS_DB = 6.5
SLICER_OFFSET_SIGMA_MV = 5.0
SLICER_SENSITIVITY_MV = 5.0
VREF_OFFSET_MV = 50.0
EYE_HEIGHT_SPEC_MV = 80.0
EYE_HEIGHT_GOAL_MV = 250.0

# Eye width at ss, each side of the sampling instant
TIMING_PS = {
    "delay quantisation": 20.0,
    "dqs_rx duty cycle": 10.0,
    "gate and drivers duty cycle": 10.0,
    "strobe_dly duty cycle": 15.0,
    "strobe ISI": 15.0,
    "slicer aperture": 20.0,
    "model timing": 40.0,
}
EYE_WIDTH_SPEC_UI = 0.5
EYE_WIDTH_TARGET_UI = 0.65
DRIFT_PS = (90.0, 120.0)

# Energy at tt, pJ a bit
ENERGY_PJ = {"ctle": 1.8, "dqs_rx": 1.8, "bias": 0.2, "gate and strobe": 0.5, "strobe_dly": 1.0,
             "slicers": 0.3, "deser": 0.4}
ENERGY_SPEC_PJ = 14.0
ENERGY_GOAL_PJ = 6.0
VDDQ_V = 1.2
TERM_OHM = 40.0
DRIVER_OHM = 40.0

# Training
GATE_WORD_CLOCKS = 200
CTLE_CODES = 16
COARSE_TAPS = 16
DELAY_CODES = 128
DESKEW_BURSTS_PER_CODE = 2
TIMEOUT_FACTOR = 1.25
TRAINING_SPEC_WORD_CLOCKS = 4000

# Error-rate estimate: what it assumes
NOISE_SIGMA_MV = 2.0
JITTER_SIGMA_PS = 5.0


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def required_height_mv(ctle_dc_gain):
    """Opening the slicer input needs: 3-sigma offset, sensitivity and Vref offset through the CTLE."""
    return 3 * SLICER_OFFSET_SIGMA_MV + SLICER_SENSITIVITY_MV + VREF_OFFSET_MV * ctle_dc_gain


def far_end_at_nyquist_mv(loss_db=ROUTE_AND_PAD_LOSS_DB, swing_mv=FAR_END_SWING_MV):
    """Swing of a 1 GHz pattern at the pad before the CTLE restores it."""
    return swing_mv * 10 ** (-loss_db / 20)


def timing_per_side_ps():
    return sum(TIMING_PS.values())


def required_width_ui():
    return 2 * timing_per_side_ps() / UI_PS


def energy_pj():
    return sum(ENERGY_PJ.values())


def termination_mw(vddq=VDDQ_V, term_ohm=TERM_OHM, driver_ohm=DRIVER_OHM):
    """VDDQ power of the DQ, DQS_t and DQS_c terminations over a burst.

    A pin pulled low draws VDDQ / (R_term + R_driver). DQ is low half the time and one of the
    strobe pair is always low, so the three pins draw one and a half pins' worth.
    """
    per_pin = vddq * vddq / (term_ohm + driver_ohm)
    return 1.5 * per_pin * 1e3


def burst_word_clocks(gap_tck=MIN_GAP_TCK):
    """A burst and its gap at the minimum spacing, in word clocks."""
    return (BURST_NS + gap_tck * TCK_NS) / WORD_CLOCK_NS


def training_word_clocks():
    """Word clocks of each stage: one burst a setting, one discarded after each CTLE code change."""
    per_burst = burst_word_clocks()
    ctle = (CTLE_CODES * COARSE_TAPS + CTLE_CODES) * per_burst
    deskew = DELAY_CODES * DESKEW_BURSTS_PER_CODE * per_burst
    return {"gate": float(GATE_WORD_CLOCKS), "ctle": ctle, "deskew": deskew}


def error_rate(height_mv, width_ui, noise_mv=NOISE_SIGMA_MV, jitter_ps=JITTER_SIGMA_PS):
    """Error rate of an eye with Gaussian noise at the slicer and Gaussian jitter on the strobe.

    An estimate only: a bit fails when noise closes half the height or jitter moves the
    instant past half the width, each taken alone.
    """
    if height_mv <= 0 or width_ui <= 0:
        return 0.5
    return min(0.5, q_function(height_mv / 2 / noise_mv)
               + q_function(width_ui * UI_PS / 2 / jitter_ps))


def budget(figures=None):
    """Lines of the budget, with measured figures beside the allocations where given."""
    figures = figures or {}
    dc_gain = figures.get("ctle_dc_gain", 10 ** (-6.8 / 20))
    rows = []
    need_height = required_height_mv(dc_gain)
    rows.append(("Far-end swing at 1 GHz after the route and pads", far_end_at_nyquist_mv(), "mV"))
    rows.append(("Slicer input needs, at the CTLE's DC gain", need_height, "mV"))
    rows.append(("Eye height asked by the specification at ss", EYE_HEIGHT_SPEC_MV, "mV"))
    if "eye_height_mv" in figures:
        rows.append(("Eye height, margin over the need", figures["eye_height_mv"] - need_height, "mV"))
    rows.append(("Timing each side of the sampling instant", timing_per_side_ps(), "ps"))
    rows.append(("Eye width the timing needs", required_width_ui(), "UI"))
    rows.append(("Eye width asked by the specification at ss", EYE_WIDTH_SPEC_UI, "UI"))
    if "eye_width_ui" in figures:
        rows.append(("Eye width, margin over the need", figures["eye_width_ui"] - required_width_ui(), "UI"))
    rows.append(("Energy of the blocks at tt", energy_pj(), "pJ/bit"))
    rows.append(("Energy asked by the specification at tt", ENERGY_SPEC_PJ, "pJ/bit"))
    rows.append(("Termination power from VDDQ, reported apart", termination_mw(), "mW"))
    stages = training_word_clocks()
    for name, count in stages.items():
        rows.append((f"Training, {name} stage", count, "word clocks"))
    total = sum(stages.values())
    rows.append(("Training, all stages", total, "word clocks"))
    rows.append(("Training, all time-outs", TIMEOUT_FACTOR * total, "word clocks"))
    rows.append(("Training asked by the specification", TRAINING_SPEC_WORD_CLOCKS, "word clocks"))
    if "train_word_clocks" in figures:
        rows.append(("Training in the model", figures["train_word_clocks"], "word clocks"))
    height = figures.get("eye_height_mv", need_height)
    width = figures.get("eye_width_ui", required_width_ui())
    rows.append((f"Error-rate estimate ({NOISE_SIGMA_MV:g} mV noise, {JITTER_SIGMA_PS:g} ps jitter, "
                 "Gaussian)", error_rate(height, width), ""))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the link and energy budget.")
    parser.add_argument("--figure", action="append", default=[], help="NAME=VALUE from a run")
    args = parser.parse_args(argv)
    figures = {}
    for item in args.figure:
        name, _, value = item.partition("=")
        figures[name.strip()] = float(value)
    for label, value, unit in budget(figures):
        text = f"{value:.3g}" if abs(value) < 1e-2 and value != 0 else f"{value:.4g}"
        print(f"{label:<72} {text:>10} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
