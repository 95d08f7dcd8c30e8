import math

import numpy as np
import pytest

import synthetic
from conftest import CASES
from kelbiq import measure, stimulus, synth


@pytest.fixture(scope="module")
def case3(synthesis):
    return stimulus.tone3_case(synthesis["third_order"]["units"])


def record(tmp_path, case, x, y):
    """Waves of the third-order tone bench with out3 given sample by sample."""
    period = case["period"]
    rises = case["first_rise"] + np.arange(len(x)) * period
    end = rises[-1] + period
    x_wave = synthetic.steps(rises + case["input_delay"], x, 1e-9, end)
    y_wave = synthetic.filter_output(rises, period, y, y, end)
    middle = synthetic.constant(synthetic.VCM, end)
    waves = {
        "clk": synthetic.clock(rises, period / 2, end),
        "inp": middle + 0.5 * x_wave,
        "inn": middle - 0.5 * x_wave,
        "out3p": middle + 0.5 * y_wave,
        "out3n": middle - 0.5 * y_wave,
        "vcm": middle,
    }
    return measure.read_wrdata(synthetic.write(tmp_path / "tone3.dat", waves))


def settled_output(case, x, units3):
    return synth.charge_run(x, units3, synth.branches3())[3]


@pytest.mark.parametrize("radius", [0.5, 0.8])
def test_mode_change_counts_the_periods_of_a_decaying_error(tmp_path, case3, synthesis, radius):
    case, x = case3
    units3 = synthesis["third_order"]["units"]
    y = settled_output(case, x, units3)
    edge = case["mode_edge_period"]
    amplitude = case["amplitude"] * abs(synth.h_syn3(np.exp(2j * np.pi * case["bin"] / case["samples"]), units3))
    n = np.arange(len(x))
    error = np.where(n >= edge, 0.5 * amplitude * radius ** np.clip(n - edge, 0, None), -y)
    data = record(tmp_path, case, x, y + error)
    expected = math.floor(math.log(0.02) / math.log(radius)) + 1
    assert measure.mode_change(data, case) == expected


def test_settled_record_matches_the_third_order_response(tmp_path, case3, synthesis):
    case, x = case3
    units3 = synthesis["third_order"]["units"]
    data = record(tmp_path, case, x, settled_output(case, x, units3))
    figures, common = measure.tone(data, case, units3, ("out3p", "out3n"), synth.h_syn3)
    assert figures["h_err_pct"] < 1e-6
    assert figures["thd_db"] < -150
    assert measure.mode_change(data, case) == 0


def test_committed_third_order_case_has_its_edge(case3):
    case, _ = case3
    assert case["mode_edge"] == pytest.approx(case["first_rise"] + case["mode_edge_period"] * case["period"] + 2e-9)
    sources = synthetic.pwl_sources((CASES / "tone3.sp").read_text())
    assert sources["vorder3"](case["mode_edge"] - 0.1e-9) == 0
    assert sources["vorder3"](case["mode_edge"] + 1.1e-9) == pytest.approx(synthetic.VDD)
