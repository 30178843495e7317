"""Strobe delay sweep and the lane's delay table."""

import pytest

from bench import strobe_dly
from dolmen import model_fit


def results_of(delays):
    return {code: {"delay_ps": delay} for code, delay in delays.items()}


def test_fit_runs_the_coarse_codes_and_one_tap():
    print("the lane's runs hold the 16 coarse codes and the rest of one tap, once each")
    codes = [code for part in strobe_dly.FIT_PARTS for code in strobe_dly.part_codes(part)]
    base = 8 * strobe_dly.FINE_TAP
    assert len(codes) == len(set(codes)) == 23
    assert set(codes) == set(strobe_dly.COARSE) | set(range(base, base + 8))


def test_sweep_parts_cover_every_code_once():
    print("the blocks bench's parts hold each of the 128 codes once")
    codes = [code for part in strobe_dly.PARTS for code in strobe_dly.part_codes(part)]
    assert sorted(codes) == strobe_dly.CODES


def test_fit_table_adds_the_tap_steps_to_each_coarse_code():
    print("a line whose fine steps are alike at every tap is rebuilt exactly")
    fine = [0.0, 11.0, 25.0, 37.0, 50.0, 62.0, 76.0, 88.0]
    coarse = [400.0 + 121.0 * tap + (3.0 if tap % 2 else 0.0) for tap in range(16)]
    line = {code: coarse[code // 8] + fine[code % 8] for code in strobe_dly.CODES}
    table = strobe_dly.fit_table(results_of(line))
    assert table == [line[code] for code in strobe_dly.CODES]


def test_fit_table_reads_only_the_simulated_codes():
    print("the table takes the coarse codes and tap 2, whatever the other codes hold")
    base = 8 * strobe_dly.FINE_TAP
    simulated = {code: 300.0 + 15.0 * code for code in strobe_dly.COARSE}
    simulated.update({code: 300.0 + 15.0 * base + 14.0 * (code - base)
                      for code in range(base + 1, base + 8)})
    table = strobe_dly.fit_table(results_of(simulated))
    assert table[base + 3] == simulated[base + 3]
    assert table[8 * 9 + 5] == simulated[72] + 14.0 * 5
    assert len(table) == 128


def test_a_missing_code_fails():
    print("deliberate test bug: tap 2's code 19 was never simulated")
    base = 8 * strobe_dly.FINE_TAP
    simulated = {code: 300.0 + 15.0 * code for code in strobe_dly.COARSE}
    simulated.update({code: 300.0 + 15.0 * code for code in range(base + 1, base + 8)
                      if code != base + 3})
    with pytest.raises(KeyError):
        strobe_dly.fit_table(results_of(simulated))


def test_written_table_reads_back(tmp_path):
    print("the fit reads the built table from the run folder, comment lines and all")
    table = [380.0 + 15.5 * code for code in strobe_dly.CODES]
    strobe_dly.write_table(tmp_path, table, "built from 23 codes")
    assert model_fit.strobe_table(tmp_path) == pytest.approx(table, abs=1e-3)


def test_a_strided_run_gives_each_code_its_own_figures(tmp_path, monkeypatch):
    print("codes 0 and 8 in one run of the sweep deck against code 8 alone, at tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    strided, _, _ = strobe_dly.run_codes("tt", tmp_path / "strided", [(0, 8, 8)], with_open=False)
    alone, _, _ = strobe_dly.run_codes("tt", tmp_path / "alone", [(8, 8, 1)], with_open=False)
    assert sorted(strided) == [0, 8] and sorted(alone) == [8]
    print(f"  code 8: {strided[8]['delay_ps']:.3f} ps strided, {alone[8]['delay_ps']:.3f} ps alone")
    # The supply current is the charge over the whole run, whose end follows the code before
    for name in strobe_dly.PER_CODE:
        if name != "idd_ma":
            assert strided[8][name] == pytest.approx(alone[8][name], rel=1e-6, abs=1e-6)
