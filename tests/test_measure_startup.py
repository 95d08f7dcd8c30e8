import json

import numpy as np
import pytest

import synthetic
from conftest import case_file
from kelbiq import measure, stimulus, synth

CASE = case_file("startup")
FIRST_EXIT = ([0.0, 1.5e-6, 2.5e-6, 3.0e-6], [-0.3, 0.2, 0.05, 0.01])   # leaves the band at 2.875 us
SECOND_EXIT = ([0.0, 2.0e-6, 3.3e-6, 3.5e-6], [-0.4, -0.1, -0.03, -0.01])   # leaves the band at 3.4 us
RAMP_DONE = 0.3 + (1.62 - 1.2) / 0.6 * 0.7   # us, where the supply reaches 90 %


def deviation(corners, end, tail=0.0):
    times, values = corners
    return synthetic.Wave(list(times) + [end], list(values) + [tail])


def record(tmp_path, units, first, second, offset=0.003, gain=1.0, tone=None, end=None, clock_follows=False):
    """Waves of the start-up bench: common modes off vcm by first and second, and the held
    tone filtered by the charge equations, scaled by gain, plus a differential offset."""
    end = end or CASE["stop_time"]
    supply = synthetic.Wave([0.0, 0.3e-6, CASE["ramp"], end], [0.0, 1.2, synthetic.VDD, synthetic.VDD])
    vcm = 0.5 * supply
    x = stimulus.startup_input(CASE) if tone is None else tone
    period = CASE["period"]
    rises = CASE["first_rise"] + np.arange(len(x)) * period
    _, settled, held = synth.charge_run(x, units)
    output = synthetic.filter_output(rises, period, gain * held + offset, gain * settled + offset, end)
    held_input = synthetic.steps(rises + CASE["input_delay"], x, 1e-9, end)
    clock = synthetic.clock(rises, period / 2, end)
    if clock_follows:
        # the driver's high level ramps with a supply that passes mid-swing at 290 ns, in a high phase
        times = np.union1d(clock.times, [0.58e-6])
        clock = synthetic.Wave(times, clock(times) * np.clip(times / 0.58e-6, 0.0, 1.0))
    waves = {
        "clk": clock,
        "vdd": supply,
        "vcm_ref": vcm,
        "inp": vcm + 0.5 * held_input,
        "inn": vcm - 0.5 * held_input,
        "v1p": vcm + first,
        "v1n": vcm + first,
        "outp": vcm + second + 0.5 * output,
        "outn": vcm + second - 0.5 * output,
    }
    return measure.read_wrdata(synthetic.write(tmp_path / "startup.dat", waves))


def settled_record(tmp_path, units, **options):
    end = CASE["stop_time"]
    return record(tmp_path, units, deviation(FIRST_EXIT, end), deviation(SECOND_EXIT, end), **options)


# START-UP TIME
@pytest.mark.parametrize("swap", [False, True])
def test_settling_time(tmp_path, units, swap):
    end = CASE["stop_time"]
    first, second = deviation(FIRST_EXIT, end), deviation(SECOND_EXIT, end)
    if swap:
        first, second = second, first
    figures, settled = measure.startup(record(tmp_path, units, first, second), CASE, units)
    assert settled
    assert figures["settle_us"] == pytest.approx(3.4 - RAMP_DONE, abs=1e-9)


def test_late_excursion_counts(tmp_path, units):
    end = CASE["stop_time"]
    first = deviation(FIRST_EXIT, end)
    times, values = SECOND_EXIT
    second = synthetic.Wave(
        list(times) + [6.0e-6, 6.1e-6, 6.2e-6, end], list(values) + [-0.01, 0.03, -0.01, -0.01]
    )
    figures, settled = measure.startup(record(tmp_path, units, first, second), CASE, units)
    assert settled
    assert figures["settle_us"] == pytest.approx(6.125 - RAMP_DONE, abs=1e-9)


def test_never_settles(tmp_path, units, capsys, monkeypatch):
    end = CASE["stop_time"]
    first = deviation(FIRST_EXIT, end)
    second = deviation(SECOND_EXIT, end, tail=0.03)
    figures, settled = measure.startup(record(tmp_path, units, first, second), CASE, units)
    assert not settled
    assert figures["settle_us"] == pytest.approx(end * 1e6 - RAMP_DONE, abs=1e-9)

    monkeypatch.chdir(tmp_path)
    (tmp_path / "startup.json").write_text(json.dumps(CASE))
    assert measure.main(["startup", "--dir", str(tmp_path), "--case", "startup.json"]) == 0
    shown = capsys.readouterr().out
    assert "did not settle" in shown
    assert f"settle_us = {end * 1e6 - RAMP_DONE:.7g}" in shown


def test_record_starts_after_the_row_and_offset_periods():
    # a start-up past the 5 us row still shows, and the record follows the ramp by 3 us
    assert CASE["stop_time"] >= CASE["ramp"] + 5e-6 + 10 * CASE["period"]
    start = CASE["first_rise"] + CASE["settle_periods"] * CASE["period"]
    assert start >= CASE["ramp"] + 3e-6


# RECORD AT THE END
@pytest.mark.parametrize("offset", [0.003, -0.0045])
def test_offset_is_the_dc_term_beside_the_tone(tmp_path, units, offset):
    figures, _ = measure.startup(settled_record(tmp_path, units, offset=offset), CASE, units)
    assert figures["vos_mv"] == pytest.approx(1e3 * offset, abs=1e-6)
    assert figures["h_err_pct"] < 1e-4


@pytest.mark.parametrize("gain, error", [(2.0, 100.0), (-1.0, 200.0), (0.97, 3.0)])
def test_tone_error_against_h(tmp_path, units, gain, error):
    figures, _ = measure.startup(settled_record(tmp_path, units, gain=gain), CASE, units)
    assert figures["h_err_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["vos_mv"] == pytest.approx(3.0, abs=1e-6)


def test_clock_that_follows_the_ramp(tmp_path, units):
    figures, _ = measure.startup(settled_record(tmp_path, units, clock_follows=True), CASE, units)
    assert figures["h_err_pct"] < 1e-4
    assert figures["vos_mv"] == pytest.approx(3.0, abs=1e-6)


def test_output_at_zero_is_all_error(tmp_path, units):
    figures, _ = measure.startup(settled_record(tmp_path, units, gain=0.0, offset=0.0), CASE, units)
    assert figures["h_err_pct"] == pytest.approx(100.0, abs=1e-9)


def test_silent_input_fails(tmp_path, units):
    silent = np.zeros(CASE["settle_periods"] + CASE["samples"] + 1)
    with pytest.raises(measure.MeasureError, match="no tone at bin 3"):
        measure.startup(settled_record(tmp_path, units, tone=silent), CASE, units)


def test_record_cut_short_fails(tmp_path, units):
    end = CASE["stop_time"] - 1e-6
    tone = stimulus.startup_input(CASE)[:62]
    data = record(tmp_path, units, deviation(FIRST_EXIT, end), deviation(SECOND_EXIT, end), tone=tone, end=end)
    with pytest.raises(measure.MeasureError, match="lacks rising clock edges"):
        measure.startup(data, CASE, units)


def test_supply_that_never_rises_fails(tmp_path, units):
    end = CASE["stop_time"]
    zero = synthetic.constant(0.0, end)
    rises = CASE["first_rise"] + np.arange(72) * CASE["period"]
    waves = {"clk": synthetic.clock(rises, CASE["period"] / 2, end), "vdd": zero}
    waves |= {name: zero for name in ("vcm_ref", "inp", "inn", "v1p", "v1n", "outp", "outn")}
    data = measure.read_wrdata(synthetic.write(tmp_path / "startup.dat", waves))
    with pytest.raises(measure.MeasureError, match="never came up"):
        measure.startup(data, CASE, units)


def test_missing_input_column_fails(tmp_path, units):
    data = settled_record(tmp_path, units)
    del data["inn"]
    with pytest.raises(measure.MeasureError, match="no column inn"):
        measure.startup(data, CASE, units)
