import json
import math

import numpy as np
import pytest
from scipy.signal import lfilter

from kelbiq import synth

PLAN_UNITS = {"A": 16, "B": 31, "C": 16, "D": 31, "F": 18, "G": 16, "I": 5, "J": 7}
FREQUENCIES = np.linspace(1e3, 4.999e6, 997)


def on_circle(frequency):
    return np.exp(2j * np.pi * np.asarray(frequency) / synth.FS)


# TARGET
def test_prewarp_and_target_corner():
    assert synth.prewarp() == pytest.approx(0.32492, abs=1e-5)
    assert abs(synth.h_target(1.0)) == pytest.approx(1.0, abs=1e-12)
    assert abs(synth.h_target(on_circle(synth.FC))) == pytest.approx(1 / math.sqrt(2), abs=1e-12)
    assert abs(synth.h_target(-1.0)) < 1e-12


def test_normalised_set_matches_target():
    values = synth.normalised()
    z = on_circle(FREQUENCIES)
    error = np.abs(synth.h_syn(z, values) - synth.h_target(z))
    assert error.max() < 1e-9


def test_normalised_set_in_time_matches_target():
    values = synth.normalised()
    x = np.random.default_rng(3).normal(size=400)
    k = synth.prewarp()
    expected = lfilter(k * k * np.array([1.0, 2.0, 1.0]), synth.denominator(), x)
    _, v2, _ = synth.charge_run(x, values)
    assert np.abs(v2 - expected).max() < 1e-9


def test_normalised_values():
    values = synth.normalised()
    assert values["A"] == values["C"] == values["G"]
    assert values["B"] == values["D"] == 1
    assert values["A"] == pytest.approx(0.5194, abs=1e-4)
    assert values["F"] == pytest.approx(0.5872, abs=1e-4)
    assert values["I"] == pytest.approx(0.1634, abs=1e-4)
    assert values["J"] == pytest.approx(0.2257, abs=1e-4)


def test_time_run_agrees_with_transfer_for_units():
    n = np.arange(256)
    x = np.sin(2 * np.pi * 9 * n / 128)
    _, v2, _ = synth.charge_run(x, PLAN_UNITS)
    measured = np.fft.fft(v2[-128:])[9] / np.fft.fft(x[-128:])[9]
    assert abs(measured - synth.h_syn(on_circle(synth.FS * 9 / 128), PLAN_UNITS)) < 1e-12


# POLARITY
def test_crossing_follows_kind_and_term():
    table = synth.branch_table()
    assert {name: row["crossed"] for name, row in table.items()} == {
        "G": False, "C": True, "A": False, "J": True, "F": True, "I": True,
    }


def test_crossing_flips_with_term():
    branches = {name: dict(row) for name, row in synth.BRANCHES.items()}
    branches["J"]["term"] = +1
    assert not synth.crossed("J", branches)
    branches["G"]["term"] = +1
    assert synth.crossed("G", branches)


@pytest.mark.parametrize("name", list(synth.BRANCHES))
def test_flipped_term_breaks_the_match(name):
    branches = {key: dict(row) for key, row in synth.BRANCHES.items()}
    branches[name]["term"] *= -1
    z = on_circle(FREQUENCIES)
    error = np.abs(synth.h_syn(z, synth.normalised(), branches) - synth.h_target(z))
    assert error.max() > 1e-2


# ROUNDED SET
def test_plan_figures():
    figures = synth.figures(PLAN_UNITS)
    assert figures["gain_100k_db"] == pytest.approx(0.001, abs=0.0005)
    assert figures["f3db_mhz"] == pytest.approx(0.9987, abs=0.0002)
    assert figures["atten_4m_db"] == pytest.approx(39.0, abs=0.05)
    assert figures["err_546k_pct"] == pytest.approx(0.8, abs=0.05)


@pytest.mark.parametrize(
    "change, row, expected, tolerance",
    [
        ({"F": 19}, "f3db_mhz", 0.955, 0.001),
        ({"J": 8}, "atten_4m_db", 28.6, 0.05),
        ({"I": 4}, "atten_4m_db", 31.8, 0.05),
        ({"G": 15}, "gain_100k_db", -0.56, 0.005),
        ({"B": 25, "D": 25, "A": 13, "C": 13, "G": 13, "F": 15, "I": 4, "J": 6}, "atten_4m_db", 31.3, 0.05),
    ],
)
def test_one_unit_changes(change, row, expected, tolerance):
    assert synth.figures({**PLAN_UNITS, **change})[row] == pytest.approx(expected, abs=tolerance)


def test_search_returns_plan_set(synthesis):
    assert synthesis["units"] == PLAN_UNITS
    plan = synth.figures(PLAN_UNITS)
    found = synthesis["figures"]
    assert abs(found["gain_100k_db"]) <= abs(plan["gain_100k_db"])
    assert abs(found["f3db_mhz"] - 1) <= abs(plan["f3db_mhz"] - 1)
    assert found["atten_4m_db"] >= plan["atten_4m_db"]
    assert found["err_546k_pct"] <= plan["err_546k_pct"]
    assert synthesis["score"] == pytest.approx(0.8338, abs=1e-4)
    assert synth.total_units(synthesis["units"]) == 140


def test_rounded_set_meets_every_row(synthesis):
    figures = synthesis["figures"]
    assert abs(figures["gain_100k_db"]) <= synth.GAIN_LIMIT_DB
    assert abs(figures["f3db_mhz"] - 1.0) <= synth.CORNER_TOLERANCE
    assert figures["atten_4m_db"] >= synth.STOP_LOSS_DB
    assert figures["err_546k_pct"] <= synth.ERROR_LIMIT_PCT


def test_score_takes_the_worst_row():
    exact = {"gain_100k_db": 0.3, "f3db_mhz": 0.03, "atten_4m_db": 5.0, "err_546k_pct": 5.0}
    corner_worst = {"gain_100k_db": 0.03, "f3db_mhz": 1.015, "atten_4m_db": 38.5, "err_546k_pct": 1.0}
    loss_worst = {"gain_100k_db": 0.03, "f3db_mhz": 1.003, "atten_4m_db": 35.0, "err_546k_pct": 1.0}
    assert synth.score(corner_worst, exact) == pytest.approx(0.5)
    assert synth.score(loss_worst, exact) == pytest.approx(0.2)


def test_search_order_does_not_matter():
    forward = synth.search(unit_range=(25, 31))
    backward = synth.search(unit_range=(31, 25))
    assert forward["units"] == backward["units"] == PLAN_UNITS


def test_search_fails_when_nothing_meets_the_rows():
    with pytest.raises(RuntimeError):
        synth.search(unit_range=(5,))


# COMMAND LINE
def test_command_line_writes_json(tmp_path, capsys):
    path = tmp_path / "build" / "synthesis.json"
    assert synth.main(["--json", str(path)]) == 0
    result = json.loads(path.read_text())
    assert result["units"] == PLAN_UNITS
    assert result["fs"] == 1e7 and result["fc"] == 1e6
    assert result["a"][0] == pytest.approx(1.56508, abs=1e-5)
    assert result["branches"]["G"] == {
        "from": "x", "to": "int1", "kind": "delay-free", "sample": 1, "transfer": 1, "crossed": False, "sign": -1,
    }
    assert result["branches"]["I"]["crossed"] is True
    assert result["branches"]["I"]["sample"] is None
    assert set(result["figures"]) == {"gain_100k_db", "f3db_mhz", "atten_4m_db", "err_546k_pct"}
    shown = capsys.readouterr().out
    assert "unswitched" in shown and "0.99857" in shown


# THIRD-ORDER MODE
def test_exact_third_order_set_matches_target(units):
    branches = synth.branches3()
    for p_from in ("v2a", "v2"):
        values = synth.exact3(units, 28, p_from)
        z = on_circle(FREQUENCIES)
        error = np.abs(synth.h_syn3(z, values, synth.branches3(p_from)) - synth.h_target3(z))
        assert error.max() < 1e-9
    assert branches["P"]["from"] == "v2"


def test_exact_third_order_set_in_time_matches_target(units):
    values = synth.exact3(units, 28, "v2a")
    x = np.random.default_rng(4).normal(size=400)
    k = synth.prewarp()
    numerator = k**3 * np.array([1.0, 3.0, 3.0, 1.0])
    denominator = np.convolve(synth.denominator3(), synth.section_pole())
    expected = lfilter(numerator, denominator, x)
    v3 = synth.charge_run(x, values, synth.branches3("v2a"))[3]
    assert np.abs(v3 - expected).max() < 1e-9


def test_exact_third_order_keeps_the_drawn_integrator(units):
    values = synth.exact3(units, 28, "v2a")
    assert {name: values[name] for name in ("G", "C", "D", "B")} == {"G": 16, "C": 16, "D": 31, "B": 31}
    assert values["I"] == pytest.approx(0, abs=1e-9)
    assert values["Fs"] / values["Bs"] == pytest.approx(2 * synth.prewarp() / (1 - synth.prewarp()))


@pytest.mark.parametrize("name", list(synth.SECTION_BRANCHES))
def test_flipped_section_term_breaks_the_match(units, name):
    branches = {key: dict(row) for key, row in synth.branches3("v2a").items()}
    branches[name]["term"] *= -1
    values = synth.exact3(units, 28, "v2a")
    z = on_circle(FREQUENCIES)
    assert np.abs(synth.h_syn3(z, values, branches) - synth.h_target3(z)).max() > 1e-2


def test_third_order_set_meets_its_criteria(synthesis):
    third = synthesis["third_order"]
    figures = third["figures"]
    assert abs(figures["gain_100k_db"]) <= synth.GAIN3_CRITERION_DB
    assert abs(figures["f3db_mhz"] - 1.0) <= synth.CORNER3_CRITERION
    assert figures["atten_4m_db"] >= synth.STOP3_AIM_DB
    assert figures["err_546k_pct"] <= synth.ERROR3_LIMIT_PCT
    assert max(third["swing"]["v1"], third["swing"]["v2"]) <= third["swing"]["v1_second_order"]
    assert {name: third["units"][name] for name in ("G", "C", "D", "B")} == {"G": 16, "C": 16, "D": 31, "B": 31}


def test_third_order_time_run_agrees_with_transfer(synthesis):
    units3 = synthesis["third_order"]["units"]
    n = np.arange(256)
    x = np.sin(2 * np.pi * 9 * n / 128)
    v3 = synth.charge_run(x, units3, synth.branches3())[3]
    measured = np.fft.fft(v3[-128:])[9] / np.fft.fft(x[-128:])[9]
    assert abs(measured - synth.h_syn3(on_circle(synth.FS * 9 / 128), units3)) < 1e-12


def test_mode_units_add_up(synthesis):
    third = synthesis["third_order"]
    for name, split in third["mode_units"].items():
        assert split["shared"] + split["second"] == synthesis["units"][name]
        assert split["shared"] + split["third"] == third["units"][name]
        assert min(split["second"], split["third"]) == 0
