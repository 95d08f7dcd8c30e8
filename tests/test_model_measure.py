import math
import subprocess

import numpy as np
import pytest

from kelbiq import measure, model_bench, stimulus, synth

CASE = {
    "period": 100e-9,
    "first_rise": 50e-9,
    "output_lead": 2e-9,
    "settle_periods": 0,
    "samples": 50,
    "passband_bin": 1,
    "corner_bins": [4, 5, 6],
}


def multitone(bins=(1, 4, 5, 6), samples=50):
    n = np.arange(samples)
    phases = (0.0, 1.1, 2.3, 4.0)
    return sum(0.1 * np.sin(2 * np.pi * place * n / samples + phase) for place, phase in zip(bins, phases))


def shaped(x, response):
    """A periodic record through a response given for each non-negative bin."""
    places = np.fft.fftfreq(x.size, d=1 / x.size)
    gain = response(np.abs(places))
    gain = np.where(places >= 0, gain, np.conj(gain))
    return np.real(np.fft.ifft(np.fft.fft(x) * gain))


# THD
def thd_record(levels_db, amplitude=0.4):
    n = np.arange(model_bench.THD_SETTLE + model_bench.THD_SAMPLES)
    frequency = model_bench.THD_CYCLES / model_bench.THD_SAMPLES
    y = amplitude * np.sin(2 * np.pi * frequency * n)
    for order, level in levels_db.items():
        y = y + amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * frequency * n + 0.3 * order)
    return y


def test_thd_reads_a_planted_third_harmonic():
    assert model_bench.thd_from_output(thd_record({3: -70.0})) == pytest.approx(-70.0, abs=0.01)


def test_thd_sums_harmonics_in_power():
    expected = 10 * math.log10(10 ** (-6.5) + 10 ** (-7.0))
    assert model_bench.thd_from_output(thd_record({2: -65.0, 5: -70.0})) == pytest.approx(expected, abs=0.01)


def test_thd_ignores_a_tone_off_the_harmonics():
    y = thd_record({3: -80.0})
    n = np.arange(y.size)
    y = y + 0.4 * 10 ** (-40 / 20) * np.sin(2 * np.pi * 1001 / model_bench.THD_SAMPLES * n)
    assert model_bench.thd_from_output(y) == pytest.approx(-80.0, abs=0.05)


def test_thd_skips_the_settling_periods():
    y = thd_record({3: -70.0})
    y[: model_bench.THD_SETTLE] += 0.3
    assert model_bench.thd_from_output(y) == pytest.approx(-70.0, abs=0.01)


def test_thd_rejects_a_short_record():
    with pytest.raises(model_bench.ModelError):
        model_bench.thd_from_output(thd_record({3: -70.0})[:-1])


# -3 DB FREQUENCY
def test_corner_of_a_response_straight_in_log_frequency():
    gains_db = {0: 0.0, 1: 0.0, 4: -1.0, 5: -4.0, 6: -7.0}
    x = multitone()
    y = shaped(x, lambda places: np.array([10 ** (gains_db.get(int(place), 0.0) / 20) for place in places]))
    fraction = (measure.CORNER_DROP_DB - 1.0) / 3.0
    expected = math.exp(math.log(0.8) + fraction * (math.log(1.0) - math.log(0.8)))
    assert model_bench.corner_mhz(x, y, CASE) == pytest.approx(expected, rel=1e-9)


def test_corner_of_a_first_order_lowpass():
    x = multitone()
    corner_hz = 1.05e6

    def gain_db(frequency):
        return -10 * math.log10(1 + (frequency / corner_hz) ** 2)

    y = shaped(x, lambda places: 1 / (1 + 1j * places * 200e3 / corner_hz))
    found = model_bench.corner_mhz(x, y, CASE)

    # the level is 3.01 dB under the 200 kHz tone, between the tones at 1.0 and 1.2 MHz
    level = gain_db(200e3) - measure.CORNER_DROP_DB
    fraction = (gain_db(1.0e6) - level) / (gain_db(1.0e6) - gain_db(1.2e6))
    assert found == pytest.approx(math.exp(fraction * math.log(1.2)), rel=1e-9)
    exact = corner_hz * math.sqrt(10 ** (-level / 10) - 1)
    assert found == pytest.approx(exact / 1e6, rel=0.005)


def test_corner_of_the_synthesised_filter():
    units = synth.load()["units"]
    x = multitone()
    y = shaped(x, lambda places: synth.h_syn(np.exp(2j * np.pi * places / x.size), units))
    assert model_bench.corner_mhz(x, y, CASE) == pytest.approx(synth.corner_frequency(units) / 1e6, rel=0.001)


def test_corner_does_not_depend_on_the_output_sign():
    units = synth.load()["units"]
    x = multitone()
    y = shaped(x, lambda places: synth.h_syn(np.exp(2j * np.pi * places / x.size), units))
    assert model_bench.corner_mhz(x, -y, CASE) == pytest.approx(model_bench.corner_mhz(x, y, CASE), rel=1e-12)


def test_corner_outside_the_tones_fails():
    x = multitone()
    with pytest.raises(model_bench.ModelError):
        model_bench.corner_mhz(x, 0.5 * x, CASE)


def test_corner_rejects_a_short_output():
    x = multitone()
    with pytest.raises(model_bench.ModelError):
        model_bench.corner_mhz(x, x[:-1], CASE)


def test_corner_rejects_a_record_without_its_tone():
    x = multitone(bins=(2, 4, 5, 6))
    with pytest.raises(measure.MeasureError):
        model_bench.corner_mhz(x, x, CASE)


# AGREEMENT
def test_agreement_is_model_over_transistors():
    assert model_bench.agreement_pct(1.02, 1.0) == pytest.approx(2.0, rel=1e-12)
    assert model_bench.agreement_pct(1.0, 1.02) == pytest.approx(-1.9608, abs=1e-4)


# FITS
def test_gain_fit_recovers_gain_and_drops_offset():
    level = np.linspace(-0.8, 0.8, 33)
    gain = 2000 / (1 + 3 * level**2)
    node = 1.5e-3 - level / gain
    inverse = model_bench.fit_gain(level, node)
    assert -20 * math.log10(inverse[0]) == pytest.approx(20 * math.log10(2000), abs=1e-6)
    assert model_bench.inverse_gain(inverse, 0.5) == pytest.approx((1 + 3 * 0.25) / 2000, rel=1e-9)


def test_gain_fit_rejects_positive_feedback():
    level = np.linspace(-0.8, 0.8, 33)
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_gain(level, level / 2000)


def test_gain_fit_needs_points_across_the_range():
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_gain(np.full(10, 0.3), np.full(10, -1e-4))


def test_settling_fit_recovers_both_terms():
    start = np.linspace(-0.3, 0.3, 16)
    step = np.array([0.05, -0.13, 0.2, -0.36] * 4)
    left = 2e-4 * step + 1e-3 * np.abs(step) * step
    injected = 4e-5
    fitted = model_bench.fit_settling(start, start + step - left - injected, start + step)
    assert fitted == pytest.approx([2e-4, 1e-3], rel=1e-6)


# BLOCK READINGS
def test_block_readings_take_each_phase_at_its_edge():
    """A synthetic record in which every phase holds a value of its own, so a reading taken
    at the wrong edge or in the wrong phase picks up another. The phases change 1 ns after
    the clock edges, as the phase generator's do."""
    x = model_bench.block_input()
    period, first = stimulus.PERIOD, stimulus.FIRST_RISE
    time = np.arange(0, first + (len(x) + 2) * period, 0.5e-9)
    clock = np.where(((time - first) % period) < period / 2, 1.8, 0.0) * (time >= first)
    phase = np.floor((time - first - 1e-9) / (period / 2)).astype(int)
    cycle, integrating_second = phase // 2, phase % 2 == 1

    # INT1 reads 1000 + n as phase 1 of cycle n ends and holds 2000 + n in phase 2;
    # INT2 holds 3000 + n in phase 1 and reads 4000 + n as phase 2 ends
    v1 = np.where(integrating_second, 2000.0, 1000.0) + cycle
    v2 = np.where(integrating_second, 4000.0, 3000.0) + cycle
    node1, node2 = -v1 * 1e-3, -v2 * 2e-3
    data = {"time": time, "clk": clock, "vcm": np.zeros_like(time), "xdut.v1p": v1 / 2, "xdut.v1n": -v1 / 2,
            "xdut.sum1p": node1 / 2, "xdut.sum1n": -node1 / 2, "outp": v2 / 2, "outn": -v2 / 2,
            "xdut.sum2p": node2 / 2, "xdut.sum2n": -node2 / 2}
    readings = model_bench.block_readings(data, x)
    cycles = np.arange(model_bench.BLOCK_RESET_CYCLES, len(x))

    level, node = readings["gain1"]
    assert level == pytest.approx(2000.0 + cycles)
    assert node == pytest.approx(-level * 1e-3)
    start, end, final = readings["settle1"]
    assert start == pytest.approx(1999.0 + cycles)
    assert end == pytest.approx(1000.0 + cycles)
    assert final == pytest.approx(2000.0 + cycles)

    level, node = readings["gain2"]
    assert level == pytest.approx(3000.0 + cycles)
    assert node == pytest.approx(-level * 2e-3)
    steady = np.array([n for n in cycles if n + 1 >= len(x) or x[n + 1] == x[n]])
    assert steady.size == len(model_bench.BLOCK_LEVELS) + 1
    start, end, final = readings["settle2"]
    assert start == pytest.approx(3000.0 + steady)
    assert end == pytest.approx(4000.0 + steady)
    assert final == pytest.approx(3001.0 + steady)


def test_block_readings_need_the_summing_nodes():
    x = model_bench.block_input()
    time = np.linspace(0, 5e-6, 11)
    data = {"time": time, "clk": np.zeros_like(time), "outp": time, "outn": time}
    with pytest.raises(measure.MeasureError):
        model_bench.block_readings(data, x)


def test_block_readings_fail_before_the_common_mode_settles():
    x = model_bench.block_input()
    time = np.arange(0, 6e-6, 0.5e-9)
    clock = np.where(((time - 50e-9) % 100e-9) < 50e-9, 1.8, 0.0) * (time >= 50e-9)
    flat = np.zeros_like(time)
    high = flat + 0.03
    data = {"time": time, "clk": clock, "vcm": flat, "xdut.v1p": high, "xdut.v1n": high,
            "xdut.sum1p": flat, "xdut.sum1n": flat, "outp": flat, "outn": flat,
            "xdut.sum2p": flat, "xdut.sum2n": flat}
    with pytest.raises(model_bench.ModelError):
        model_bench.block_readings(data, x)


# DECKS
def deck_line(name, keyword):
    lines = (model_bench.ROOT / "benches" / "model" / name).read_text().splitlines()
    found = [line.split() for line in lines if line.split()[:1] == [keyword]]
    assert len(found) == 1, f"{name} needs exactly one {keyword} line"
    return found[0]


def seconds(word):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]]


def test_block_deck_writes_every_wave_the_readings_take():
    written = {measure._name(word) for word in deck_line("blocks.sp", "wrdata")[2:]}
    assert {"clk", "vcm", "xdut.v1p", "xdut.v1n", "xdut.sum1p", "xdut.sum1n",
            "outp", "outn", "xdut.sum2p", "xdut.sum2n"} <= written


def test_block_deck_runs_past_the_last_reading():
    x = model_bench.block_input()
    _, step, stop, start = deck_line("blocks.sp", "tran")
    last = stimulus.FIRST_RISE + len(x) * stimulus.PERIOD + stimulus.PERIOD / 2
    first = stimulus.FIRST_RISE + model_bench.BLOCK_RESET_CYCLES * stimulus.PERIOD - model_bench.READ_LEAD
    assert seconds(stop) > last and seconds(start) < first


def test_record_deck_covers_the_case():
    case, x = model_bench.record_case(synth.load()["units"])
    _, step, stop, start = deck_line("record.sp", "tran")
    assert seconds(stop) == pytest.approx(case["stop_time"])
    assert seconds(start) < case["first_rise"] + case["settle_periods"] * case["period"]
    written = {measure._name(word) for word in deck_line("record.sp", "wrdata")[2:]}
    assert {"clk", "inp", "inn", "outp", "outn", "vcm"} <= written


def test_record_reaches_the_swing_without_passing_it():
    case, x = model_bench.record_case(synth.load()["units"])
    v1, v2, held = synth.charge_run(x, synth.load()["units"])
    assert max(np.abs(v1).max(), np.abs(v2).max(), np.abs(held).max()) == pytest.approx(model_bench.SWING_PEAK)


def test_deck_takes_its_includes_after_the_title(tmp_path):
    deck = model_bench.write_deck(model_bench.ROOT / "benches" / "model" / "record.sp", tmp_path,
                                  ["/corner/header.spice", "record_stimulus.sp"])
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("KELBIQ")
    assert lines[1:3] == [".include /corner/header.spice", ".include record_stimulus.sp"]
    assert f".include {model_bench.ROOT / 'benches' / 'normal_mode.inc'}" in lines


# COMMAND
def test_bench_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_without_the_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main(["bench"]) == 1


def fake_spice(tmp_path, script):
    deck = tmp_path / "fake.sp"
    deck.write_text("fake\n")
    process = subprocess.Popen(["sh", "-c", script], cwd=tmp_path,
                               stdout=open(tmp_path / "fake.log", "w"), stderr=subprocess.STDOUT)
    return process, open(tmp_path / "fake.log", "a"), tmp_path / "fake.log"


@pytest.mark.parametrize("script", ["echo 'Error: no such vector'", "exit 1",
                                    "echo 'doAnalyses: TRAN:  Timestep too small'"])
def test_a_failed_simulation_stops_the_bench(tmp_path, script):
    (tmp_path / "fake.dat").write_text("time v(a)\n0 0\n1 1\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.finish_spice(*fake_spice(tmp_path, script), tmp_path / "fake.dat")


def test_a_simulation_without_its_data_stops_the_bench(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.finish_spice(*fake_spice(tmp_path, "true"), tmp_path / "fake.dat")
