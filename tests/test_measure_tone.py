import math

import numpy as np
import pytest

import synthetic
from kelbiq import measure, synth


def periods(case):
    return case["settle_periods"] + case["samples"] + 2


def record(tmp_path, case, units, **options):
    x = synthetic.tone_input(case, periods(case))
    waves = synthetic.filter_record(x, units, case, **options)
    return measure.read_wrdata(synthetic.write(tmp_path / "tone.dat", waves))


def expected_gain(case, units):
    return synth.h_syn(np.exp(2j * np.pi * case["bin"] / case["samples"]), units)


# KNOWN ANSWERS
def test_filtered_tone_matches(tmp_path, tone_case, units):
    figures, common = measure.tone(record(tmp_path, tone_case, units), tone_case, units)
    assert figures["h_err_pct"] < 1e-6
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(expected_gain(tone_case, units))), abs=1e-8)
    assert figures["thd_db"] < -150
    assert abs(common) < 1e-12


@pytest.mark.parametrize("error_db", [1.0, -1.0])
def test_gain_error(tmp_path, tone_case, units, error_db):
    data = record(tmp_path, tone_case, units, gain=10 ** (error_db / 20))
    figures, _ = measure.tone(data, tone_case, units)
    assert figures["h_err_pct"] == pytest.approx(100 * abs(10 ** (error_db / 20) - 1), abs=1e-6)
    assert figures["gain_db"] - 20 * math.log10(abs(expected_gain(tone_case, units))) == pytest.approx(error_db, abs=1e-8)


def test_third_harmonic(tmp_path, tone_case, units):
    fundamental = tone_case["amplitude"] * abs(expected_gain(tone_case, units))
    data = record(tmp_path, tone_case, units, harmonics=[(3, tone_case["bin"], 1e-3 * fundamental)])
    figures, _ = measure.tone(data, tone_case, units)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=1e-5)
    assert figures["h_err_pct"] < 1e-6


def test_second_and_fifth_harmonics_add_in_power(tmp_path, tone_case, units):
    fundamental = tone_case["amplitude"] * abs(expected_gain(tone_case, units))
    harmonics = [(2, tone_case["bin"], 3e-4 * fundamental), (5, tone_case["bin"], 4e-4 * fundamental)]
    figures, _ = measure.tone(record(tmp_path, tone_case, units, harmonics=harmonics), tone_case, units)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(5e-4), abs=1e-5)


def test_folded_harmonic():
    length, fundamental = 128, 30
    n = np.arange(length)
    signal = np.sin(2 * np.pi * fundamental * n / length) + 0.01 * np.sin(2 * np.pi * 3 * fundamental * n / length)
    assert measure.folded_bin(3, fundamental, length) == 38
    assert measure.thd_db(np.fft.fft(signal), fundamental) == pytest.approx(-40.0, abs=1e-9)


def test_harmonic_on_the_fundamental_fails():
    with pytest.raises(measure.MeasureError):
        measure.thd_db(np.ones(128), 32)


# SAMPLE TIMING
def test_half_period_output_shift_moves_the_figure(tmp_path, tone_case, units):
    data = record(tmp_path, tone_case, units)
    shifted = {**tone_case, "output_lead": tone_case["output_lead"] + tone_case["period"] / 2}
    figures, _ = measure.tone(data, shifted, units)
    assert figures["h_err_pct"] > 5


def test_output_is_sampled_before_the_edge(tmp_path, tone_case, units):
    figures, _ = measure.tone(record(tmp_path, tone_case, units, glitch=0.5), tone_case, units)
    assert figures["h_err_pct"] < 1e-6


def test_swapped_clock_edge_fails(tmp_path, tone_case, units):
    with pytest.raises(measure.MeasureError, match="off the case's clock timing"):
        measure.tone(record(tmp_path, tone_case, units, inverted=True), tone_case, units)


def first_edge(case):
    return case["first_rise"] + case["settle_periods"] * case["period"]


def test_record_with_a_late_start(tmp_path, tone_case, units):
    data = record(tmp_path, tone_case, units)
    start = np.searchsorted(data["time"], first_edge(tone_case) - 0.15e-6)
    late = {name: values[start:] for name, values in data.items()}
    figures, _ = measure.tone(late, tone_case, units)
    assert figures["h_err_pct"] < 1e-6


def test_record_that_starts_after_the_first_sample_fails(tmp_path, tone_case, units):
    data = record(tmp_path, tone_case, units)
    start = np.searchsorted(data["time"], first_edge(tone_case) + 0.05e-6)
    settle = tone_case["settle_periods"]
    with pytest.raises(measure.MeasureError, match=f"lacks rising clock edges {settle} to {settle}"):
        measure.tone({name: values[start:] for name, values in data.items()}, tone_case, units)


def test_missing_clock_edge_fails(tmp_path, tone_case, units):
    x = synthetic.tone_input(tone_case, periods(tone_case))
    waves = synthetic.filter_record(x, units, tone_case)
    rises = tone_case["first_rise"] + np.delete(np.arange(periods(tone_case)), 100) * tone_case["period"]
    waves["clk"] = synthetic.clock(rises, tone_case["period"] / 2, waves["clk"].times[-1])
    data = measure.read_wrdata(synthetic.write(tmp_path / "tone.dat", waves))
    with pytest.raises(measure.MeasureError, match="missing or doubled"):
        measure.tone(data, tone_case, units)


def test_case_period_must_match_clock(tmp_path, tone_case, units):
    data = record(tmp_path, tone_case, units)
    with pytest.raises(measure.MeasureError, match="clock period"):
        measure.tone(data, {**tone_case, "period": 2 * tone_case["period"]}, units)


# COMMON MODE
@pytest.mark.parametrize("offset, fails", [(0.025, True), (-0.025, True), (0.015, False), (-0.015, False)])
def test_first_sample_common_mode(tmp_path, tone_case, units, offset, fails):
    figures, common = measure.tone(record(tmp_path, tone_case, units, common=offset), tone_case, units)
    assert figures["cm_first_mv"] == pytest.approx(1e3 * offset, abs=1e-9)
    if fails:
        with pytest.raises(measure.MeasureError, match="common mode"):
            measure.check_common_mode(common)
    else:
        measure.check_common_mode(common)
