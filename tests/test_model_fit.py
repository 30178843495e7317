"""Model fit: CTLE, routes, strobe table and the parameter file."""

import numpy as np
import pytest

from dolmen import model_fit

KNOWN = dict(z1_hz=210e6, zlf_hz=38e6, p1_hz=960e6, p2_hz=470e6, plf_hz=45e6, dc_gain=0.66,
             delay_ps=18.0)


def known_grid():
    return np.logspace(5, np.log10(4e9), 261)


def write_reim(path, freq, values, header=True):
    lines = ["frequency hre him"] if header else []
    lines += [f"{f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(freq, values)]
    path.write_text("\n".join(lines) + "\n")


def test_known_curve_comes_back(tmp_path):
    print("fitting a known pole-zero curve with 18 ps of delay")
    freq = known_grid()
    path = tmp_path / "ctle_ac_code0"
    write_reim(path, freq, model_fit.ctle_response(KNOWN, freq))
    found = model_fit.fit_ctle_code(*model_fit.load_ctle_response(path), start_z1_hz=300e6)
    assert found["mag_error_db"] < 0.01
    assert found["phase_error_deg"] < 0.1
    assert found["delay_ps"] == pytest.approx(KNOWN["delay_ps"], abs=0.5)
    assert found["dc_gain"] == pytest.approx(KNOWN["dc_gain"], rel=1e-3)
    poles = sorted([found["p1_hz"], found["p2_hz"]])
    assert poles == pytest.approx(sorted([KNOWN["p1_hz"], KNOWN["p2_hz"]]), rel=0.02)
    assert found["z1_hz"] == pytest.approx(KNOWN["z1_hz"], rel=0.02)
    assert found["plf_hz"] / found["zlf_hz"] == pytest.approx(KNOWN["plf_hz"] / KNOWN["zlf_hz"], rel=0.02)


def test_magnitude_and_phase_columns_read_alike(tmp_path):
    print("reading a response given as dB and degrees")
    freq = known_grid()
    values = model_fit.ctle_response(KNOWN, freq)
    lines = ["frequency mag_db phase_deg"] + [
        f"{f:.8e} {20 * np.log10(abs(v)):.8e} {np.degrees(np.angle(v)):.8e}" for f, v in zip(freq, values)]
    path = tmp_path / "ctle_ac_code1"
    path.write_text("\n".join(lines) + "\n")
    _, read = model_fit.load_ctle_response(path)
    assert np.allclose(read, values, rtol=1e-6)


def test_phase_moves_the_fitted_delay(tmp_path):
    print("fitting the same magnitude with 40 ps more delay")
    freq = known_grid()
    later = dict(KNOWN, delay_ps=58.0)
    found = model_fit.fit_ctle_code(freq, model_fit.ctle_response(later, freq), start_z1_hz=300e6)
    assert found["delay_ps"] == pytest.approx(58.0, abs=0.5)


def test_garbled_response_fails(tmp_path):
    print("refusing a response file with a word in a number column")
    freq = known_grid()
    path = tmp_path / "ctle_ac_code2"
    write_reim(path, freq, model_fit.ctle_response(KNOWN, freq))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[1], "nan?")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model_fit.load_ctle_response(path)


def test_short_band_fails(tmp_path):
    print("refusing a response that stops at 1 GHz")
    freq = np.logspace(5, 9, 100)
    with pytest.raises(ValueError):
        model_fit.fit_ctle_code(freq, model_fit.ctle_response(KNOWN, freq))


def test_missing_code_fails(tmp_path):
    print("refusing a CTLE folder with a code missing")
    freq = known_grid()
    for code in range(15):
        write_reim(tmp_path / f"ctle_ac_code{code}", freq, model_fit.ctle_response(KNOWN, freq))
    with pytest.raises(FileNotFoundError):
        model_fit.fit_ctle(tmp_path)


def test_magnitude_only_fails():
    print("refusing a magnitude without its phase")
    freq = known_grid()
    with pytest.raises(ValueError):
        model_fit.fit_ctle_code(freq, np.abs(model_fit.ctle_response(KNOWN, freq)))


def pulse_file(path, drop_at, vectors=None, stop=40e-9):
    """A route pulse run: idle 1.2 V, a triangle drop on each DQ and DQS_t line."""
    time_axis = np.arange(0, stop, 2e-12)
    names = vectors or [f"v({kind}{route})" for route in (6, 8, 25) for kind in ("dq", "dqs_t", "dqs_c")]
    columns = []
    for name in names:
        wave = np.full_like(time_axis, 1.2)
        if "dqs_c" not in name:
            wave -= drop_at(time_axis)
        columns.append(wave)
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time_axis, *columns)]
    path.write_text("\n".join(lines) + "\n")


def triangle(time_axis):
    return 0.5 * np.clip(1 - np.abs(time_axis - 2e-9) / 0.5e-9, 0, None)


def test_route_pulse_sampled_from_its_start(tmp_path):
    print("sampling a known pulse at 32 points a UI from its leading edge")
    path, step = tmp_path / "route_pulse.dat", tmp_path / "route_step.dat"
    pulse_file(path, triangle)
    step_file(step, triangle)
    routes = model_fit.route_pulses(path, step)
    for route in (6, 8, 25):
        pulse = routes[route]["pulse"][0]
        peak = np.argmax(pulse)
        assert peak * model_fit.SAMPLE == pytest.approx(1e-9, abs=1e-13)
        assert pulse[peak] == pytest.approx(0.5, abs=1e-3)
        assert routes[route]["idle"] == pytest.approx([1.2, 1.2, 1.2])
        assert routes[route]["ui"] == model_fit.PULSE_MIN_UI
        assert max(routes[route]["step_error"]) < 0.01


def test_short_pulse_run_against_the_step(tmp_path):
    print("sampling an 8 ns pulse run against a 31 ns step run, as the benches run them")
    path, step = tmp_path / "route_pulse.dat", tmp_path / "route_step.dat"
    pulse_file(path, triangle, stop=8e-9)
    step_file(step, triangle, stop=31e-9)
    routes = model_fit.route_pulses(path, step)
    for route in (6, 8, 25):
        pulse = routes[route]["pulse"][0]
        assert np.argmax(pulse) * model_fit.SAMPLE == pytest.approx(1e-9, abs=1e-13)
        assert pulse[np.argmax(pulse)] == pytest.approx(0.5, abs=1e-3)
        assert max(routes[route]["step_error"]) < 0.01


def test_pulse_run_ending_in_its_lobe_fails(tmp_path):
    print("refusing a pulse run that ends before 1.5 UI past its peak")
    path, step = tmp_path / "route_pulse.dat", tmp_path / "route_step.dat"
    pulse_file(path, triangle, stop=2.5e-9)
    step_file(step, triangle, stop=31e-9)
    with pytest.raises(ValueError, match="main lobe"):
        model_fit.route_pulses(path, step)


def test_route_without_a_line_fails(tmp_path):
    print("refusing a pulse run without the 25 dB DQS_t line")
    path = tmp_path / "route_pulse.dat"
    names = [f"v({kind}{route})" for route in (6, 8, 25) for kind in ("dq", "dqs_t", "dqs_c")]
    names.remove("v(dqs_t25)")
    pulse_file(path, triangle, names)
    step_file(tmp_path / "route_step.dat", triangle)
    with pytest.raises(ValueError):
        model_fit.route_pulses(path, tmp_path / "route_step.dat")


def test_flat_route_fails(tmp_path):
    print("refusing a route whose pulse never leaves idle")
    path = tmp_path / "route_pulse.dat"
    pulse_file(path, lambda t: 0.001 * np.ones_like(t) * (t > 1e-9))
    step_file(tmp_path / "route_step.dat", triangle)
    with pytest.raises(ValueError):
        model_fit.route_pulses(path, tmp_path / "route_step.dat")


def test_strobe_table_file(tmp_path):
    print("reading a 128-code table out of order, and refusing one code short")
    path = tmp_path / "strobe_dly_codes.txt"
    codes = list(range(128))[::-1]
    path.write_text("# code delay_ps\n" + "\n".join(f"{c} {300 + 8.0 * c}" for c in codes) + "\n")
    table = model_fit.strobe_table(tmp_path)
    assert table[0] == 300 and table[127] == 300 + 8.0 * 127
    path.write_text("# code delay_ps\n" + "\n".join(f"{c} {300 + 8.0 * c}" for c in range(127)) + "\n")
    with pytest.raises(ValueError):
        model_fit.strobe_table(tmp_path)
    with pytest.raises(FileNotFoundError):
        model_fit.strobe_table(tmp_path / "nothing_here")


def test_missing_figure_fails():
    print("refusing block figures without the deser's set-up")
    figures = {name: 1.0 for name in model_fit.BLOCK_FIGURES if name != "deser_setup_ps"}
    with pytest.raises(KeyError):
        model_fit.need(figures, model_fit.BLOCK_FIGURES)
    figures["deser_setup_ps"] = float("nan")
    with pytest.raises(ValueError):
        model_fit.need(figures, model_fit.BLOCK_FIGURES)


def test_slicer_delay_takes_the_worst_measured():
    print("taking the slicers' 300 mV clock to output, worst first and last")
    assert model_fit.slicer_delay({"slicer_clk_to_q_300mv_ps": 171.0,
                                   "slicer_clk_to_q_300mv_cm1200_ps": 150.0}) == 171.0
    assert model_fit.slicer_delay({"slicer_clk_to_q_300mv_cm1200_ps": 170.0,
                                   "slicer_clk_to_q_300mv_cm1500_ps": 164.0}) == 170.0
    assert model_fit.slicer_delay({"slicer_clk_to_q_300mv_cm1200_ps": 164.0,
                                   "slicer_clk_to_q_300mv_cm1500_ps": 170.0}) == 170.0
    with pytest.raises(KeyError):
        model_fit.slicer_delay({"slicer_clk_to_q_ps": 200.0})


def test_model_ctle_matches_its_curve():
    print("checking the discretised CTLE against its own curve at 1 GHz")
    b, a = model_fit.bilinear_ctle(KNOWN)
    z = np.exp(2j * np.pi * 1e9 * model_fit.SAMPLE)
    discrete = np.polyval(b, z) / np.polyval(a, z)
    analog = model_fit.ctle_response(dict(KNOWN, delay_ps=0.0), [1e9])[0]
    assert abs(20 * np.log10(abs(discrete / analog))) < 0.02


def step_file(path, drop_at, stop=40e-9):
    """A 30 ns step run: the pulse repeated every UI from its start, as a linear line would give."""
    time_axis = np.arange(0, stop, 2e-12)
    names = [f"v({kind}{route})" for route in (6, 8, 25) for kind in ("dq", "dqs_t", "dqs_c")]
    step = sum(drop_at(time_axis - k * 500e-12) for k in range(60))
    columns = [np.full_like(time_axis, 1.2) - (0 if "dqs_c" in name else step) for name in names]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time_axis, *columns)]
    path.write_text("\n".join(lines) + "\n")


def synthetic_parameters(tmp_path):
    pulse_path, step_path = tmp_path / "pulse.dat", tmp_path / "step.dat"
    pulse_file(pulse_path, triangle)
    step_file(step_path, triangle)
    routes = model_fit.route_pulses(pulse_path, step_path)
    freq = known_grid()
    fits = [dict(KNOWN) for _ in range(model_fit.CODES)]
    table = [300.0 + 8.0 * code for code in range(128)]
    figures = synthetic_figures()
    assert freq.size
    return model_fit.fit_parameters("tt", figures, fits, routes, table, ctle_code=8)


def synthetic_figures():
    """Made-up block figures, each distinct so that a figure landing in the wrong place shows."""
    figures = {name: 100.0 for name in model_fit.BLOCK_FIGURES}
    figures.update({f"term_ohm_code{code}": 440.0 / max(code, 1e-9) for code in range(16)},
                   term_code=11, term_ohm=40.0, pod_ron_ohm=40.0, dqs_rx_delay_ps=180.0,
                   dqs_gate_delay_ps=120.0, dqs_rx_pre_delay_ns=0.5, dqs_rx_hysteresis_v=0.0021,
                   dqs_rx_pre_threshold_v=-0.137, dqs_gate_min_open_low_tck=0.83,
                   dqs_gate_pre_to_open_ns=0.965,
                   slicer_offset_v=-0.0007, slicer_aperture_ps=23.0,
                   slicer_clk_to_q_300mv_ps=250.0, deser_setup_ps=400.0,
                   deser_wclk_delay_ps=910.0, deser_wclk_width_ps=1870.0,
                   open_d_extra_fall_ps=500.0, open_d_lead_code0_ps=80.0, dq_path_delay_ps=1000.0,
                   strobe_lag_ps=900.0)
    return figures


def test_every_circuit_parameter_comes_from_its_figure(tmp_path):
    print("checking that each strobe, slicer and deser parameter is the bench's figure")
    params = synthetic_parameters(tmp_path)
    assert params["dqs_rx_hysteresis_v"] == 0.0021
    assert params["pre_threshold_v"] == -0.137
    assert params["gate_timer_ps"] == pytest.approx(830.0)
    assert params["gate_open_ps"] == pytest.approx(135.0)
    assert params["slicer_offset_v"] == -0.0007
    assert params["slicer_aperture_ps"] == 23.0
    assert params["slicer_clk_to_q_ps"] == 250.0
    assert params["deser_setup_ps"] == 400.0
    assert params["deser_wclk_delay_ps"] == 910.0
    assert params["wclk_width_ps"] == 1870.0
    text = model_fit.svh_text(params, "python -m dolmen.model_fit --corner tt")
    for line in ("DQS_RX_HYSTERESIS_V = 0.0021;", "PRE_THRESHOLD_V = -0.137;", "GATE_TIMER_PS = 830;",
                 "GATE_OPEN_PS = 135;",
                 "SLICER_OFFSET_V = -0.0007;", "SLICER_APERTURE_PS = 23;", "DESER_SETUP_PS = 400;",
                 "DESER_WCLK_DELAY_PS = 910;", "WCLK_WIDTH_PS = 1870;"):
        assert f"localparam real {line}" in text


@pytest.mark.parametrize("name", ["dqs_rx_hysteresis_v", "dqs_rx_pre_threshold_v",
                                  "dqs_gate_min_open_low_tck", "dqs_gate_pre_to_open_ns",
                                  "slicer_offset_v",
                                  "slicer_aperture_ps", "deser_setup_ps", "deser_wclk_delay_ps",
                                  "deser_wclk_width_ps"])
def test_fit_stops_on_a_missing_figure(tmp_path, name):
    print(f"fitting without {name}")
    pulse_path, step_path = tmp_path / "pulse.dat", tmp_path / "step.dat"
    pulse_file(pulse_path, triangle)
    step_file(step_path, triangle)
    routes = model_fit.route_pulses(pulse_path, step_path)
    figures = synthetic_figures()
    del figures[name]
    with pytest.raises(KeyError, match=name):
        model_fit.fit_parameters("tt", figures, [dict(KNOWN)] * model_fit.CODES, routes,
                                 [300.0 + 8.0 * code for code in range(128)], ctle_code=8)


@pytest.mark.parametrize("name, value", [("dqs_rx_hysteresis_v", -0.001),
                                         ("dqs_rx_pre_threshold_v", 0.02),
                                         ("slicer_aperture_ps", 0.0),
                                         ("deser_wclk_width_ps", 4500.0),
                                         ("deser_setup_ps", 950.0),
                                         ("dqs_gate_pre_to_open_ns", 0.8)])
def test_fit_stops_on_an_impossible_figure(name, value):
    print(f"refusing {name} = {value}")
    figures = dict(synthetic_figures(), **{name: value})
    with pytest.raises(ValueError, match="cannot take"):
        model_fit.check_block_figures(figures)


def test_parameter_file_defines_what_the_model_reads(tmp_path):
    print("writing a parameter file from synthetic inputs and matching it to the model's names")
    import re
    from pathlib import Path

    params = synthetic_parameters(tmp_path)
    text = model_fit.svh_text(params, "python -m dolmen.model_fit --corner tt")
    assert text.splitlines()[0].startswith("// Generated by python -m dolmen.model_fit")
    defined = set(re.findall(r"localparam \w+ (\w+)", text))
    model = Path(model_fit.ROOT) / "model"
    used, own = set(), set()
    for source in model.glob("*.sv"):
        code = re.sub(r'//.*|"[^"]*"', "", source.read_text())
        used |= set(re.findall(r"\b([A-Z][A-Z0-9_]{3,})\b", code))
        # Names that a model file sets itself, parameters and constants alike
        own |= set(re.findall(r"\b([A-Z][A-Z0-9_]{3,})\s*=[^=]", code))
    wanted = {name for name in used - own if not name.startswith(("DOLMEN", "PARAMS"))}
    assert wanted <= defined, f"not in the parameter file: {sorted(wanted - defined)}"


def test_lag_is_kept_by_the_timing_fit(tmp_path):
    print("the strobe insertion puts the model's code 0 edge where the lag run measured it")
    params = synthetic_parameters(tmp_path)
    ck_time = params["model_dqs_cross_ps"] + params["strobe_insertion_ps"]
    assert ck_time == pytest.approx(1000.0 + 900.0, abs=0.01)
    assert params["model_dq_delay_ps"] + params["dq_trim_ps"] == pytest.approx(1000.0, abs=0.01)


def test_chain_timing_known_answer(tmp_path):
    print("reading a chain run with a DQ delay of 700 ps, ck at 1300 ps and ckb 40 ps later")
    from dolmen import stimulus

    burst = stimulus.read_schedule(1, vdd=1.8).bursts[0]
    time_axis = np.arange(0, burst.data_start + 16e-9, 2e-12)

    def square(times, levels, delay, low, high, edge=20e-12):
        """Levels switching at times + delay, with linear edges."""
        wave = np.full_like(time_axis, levels[0] * (high - low) + low)
        for when, level, before in zip(times, levels, np.concatenate(([levels[0]], levels[:-1]))):
            ramp = np.clip((time_axis - (when + delay - edge / 2)) / edge, 0, 1)
            wave += (level - before) * (high - low) * ramp
        return wave

    edges = np.concatenate(([burst.edges[0] - 2e-9], burst.edges))
    strobe_levels = np.concatenate(([0.0], np.array(burst.rising, dtype=float)))
    dqs_t = square(edges, strobe_levels, 600e-12, 0.9, 1.2)
    dqs_c = square(edges, 1 - strobe_levels, 600e-12, 0.9, 1.2)
    ck = square(edges, strobe_levels, 1300e-12, 0.0, 1.8)
    ckb = square(edges, 1 - strobe_levels, 1340e-12, 0.0, 1.8)
    bits = burst.bits.astype(float)
    starts = np.concatenate(([burst.bit_starts[0] - 3e-9], burst.bit_starts, [burst.bit_starts[-1] + 0.5e-9]))
    levels = np.concatenate(([1.0], bits, [1.0]))
    out = square(starts, levels, 700e-12, -0.1, 0.1)
    dq = square(starts, levels, 600e-12, 0.75, 1.2)
    vref = np.full_like(time_axis, 0.9)
    names = ["time", "v(dq)", "v(vref)", "v(dqs_t)", "v(dqs_c)", "v(outp)", "v(outn)", "v(ck)", "v(ckb)"]
    columns = [time_axis, dq, vref, dqs_t, dqs_c, out / 2 + 1.3, -out / 2 + 1.3, ck, ckb]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns)]
    (tmp_path / "chain.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "params.spice").write_text(".param ctle_code=8\n")
    found = model_fit.chain_timing(tmp_path, "tt")
    assert found["ctle_code"] == 8
    assert found["dq_path_delay_ps"] == pytest.approx(700.0, abs=3.0)
    assert found["dqs_pad_ps"] == pytest.approx(600.0, abs=1.0)
    assert found["strobe_lag_ps"] == pytest.approx(1320.0 - 700.0, abs=3.0)
    assert found["ckb_skew_ps"] == pytest.approx(40.0, abs=1.0)
    assert found["strobe_insertion_ps"] == pytest.approx(720.0, abs=1.0)
