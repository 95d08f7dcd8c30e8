import json

import numpy as np
import pytest

import synthetic
from conftest import case_file
from kelbiq import measure

CASE = case_file("startup")
FIRST_EXIT = ([0.0, 1.5e-6, 2.5e-6, 3.0e-6], [-0.3, 0.2, 0.05, 0.01])   # leaves the band at 2.875 us
SECOND_EXIT = ([0.0, 2.0e-6, 3.3e-6, 3.5e-6], [-0.4, -0.1, -0.03, -0.01])   # leaves the band at 3.4 us
RAMP_DONE = 0.3 + (1.62 - 1.2) / 0.6 * 0.7   # us, where the supply reaches 90 %


def deviation(corners, end, tail=0.0):
    times, values = corners
    return synthetic.Wave(list(times) + [end], list(values) + [tail])


def differential(case, end, offset, phase_one_step=0.05):
    rises = case["first_rise"] + np.arange(int((end - case["first_rise"]) / case["period"])) * case["period"]
    held = np.full(rises.size, offset + phase_one_step)
    settled = np.full(rises.size, offset)
    return rises, synthetic.filter_output(rises, case["period"], held, settled, end)


def record(tmp_path, first, second, offset=0.003, end=None):
    end = end or CASE["stop_time"]
    supply = synthetic.Wave([0.0, 0.3e-6, CASE["ramp"], end], [0.0, 1.2, synthetic.VDD, synthetic.VDD])
    vcm = 0.5 * supply
    rises, output = differential(CASE, end, offset)
    waves = {
        "clk": synthetic.clock(rises, CASE["period"] / 2, end),
        "vdd": supply,
        "vcm_ref": vcm,
        "v1p": vcm + first,
        "v1n": vcm + first,
        "outp": vcm + second + 0.5 * output,
        "outn": vcm + second - 0.5 * output,
    }
    return measure.read_wrdata(synthetic.write(tmp_path / "startup.dat", waves))


@pytest.mark.parametrize("swap", [False, True])
def test_settling_time(tmp_path, swap):
    end = CASE["stop_time"]
    first, second = deviation(FIRST_EXIT, end), deviation(SECOND_EXIT, end)
    if swap:
        first, second = second, first
    figures, settled = measure.startup(record(tmp_path, first, second), CASE)
    assert settled
    assert figures["settle_us"] == pytest.approx(3.4 - RAMP_DONE, abs=1e-9)


def test_late_excursion_counts(tmp_path):
    end = CASE["stop_time"]
    first = deviation(FIRST_EXIT, end)
    times, values = SECOND_EXIT
    second = synthetic.Wave(
        list(times) + [6.0e-6, 6.1e-6, 6.2e-6, end], list(values) + [-0.01, 0.03, -0.01, -0.01]
    )
    figures, settled = measure.startup(record(tmp_path, first, second), CASE)
    assert settled
    assert figures["settle_us"] == pytest.approx(6.125 - RAMP_DONE, abs=1e-9)


def test_never_settles(tmp_path, capsys, monkeypatch):
    end = CASE["stop_time"]
    first = deviation(FIRST_EXIT, end)
    second = deviation(SECOND_EXIT, end, tail=0.03)
    figures, settled = measure.startup(record(tmp_path, first, second), CASE)
    assert not settled
    assert figures["settle_us"] == pytest.approx(end * 1e6 - RAMP_DONE, abs=1e-9)

    monkeypatch.chdir(tmp_path)
    (tmp_path / "startup.json").write_text(json.dumps(CASE))
    assert measure.main(["startup", "--dir", str(tmp_path), "--case", "startup.json"]) == 0
    shown = capsys.readouterr().out
    assert "did not settle" in shown
    assert f"settle_us = {end * 1e6 - RAMP_DONE:.7g}" in shown


@pytest.mark.parametrize("offset", [0.003, -0.0045])
def test_offset_from_end_of_phase_two(tmp_path, offset):
    end = CASE["stop_time"]
    figures, _ = measure.startup(record(tmp_path, deviation(FIRST_EXIT, end), deviation(SECOND_EXIT, end), offset), CASE)
    assert figures["vos_mv"] == pytest.approx(1e3 * offset, abs=1e-9)


def test_supply_that_never_rises_fails(tmp_path):
    end = CASE["stop_time"]
    zero = synthetic.constant(0.0, end)
    rises, output = differential(CASE, end, 0.0)
    waves = {
        "clk": synthetic.clock(rises, CASE["period"] / 2, end), "vdd": zero, "vcm_ref": zero,
        "v1p": zero, "v1n": zero, "outp": zero, "outn": zero,
    }
    data = measure.read_wrdata(synthetic.write(tmp_path / "startup.dat", waves))
    with pytest.raises(measure.MeasureError, match="never came up"):
        measure.startup(data, CASE)
