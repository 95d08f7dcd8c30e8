import math

import numpy as np
import pytest

import synthetic
from kelbiq import measure, synth

UNITS = {"A": 16, "B": 31, "C": 16, "D": 31, "F": 18, "G": 16, "I": 5, "J": 7}


def impulse_energy(into, periods=3000):
    """Sum of squares of the output after a unit voltage left on v1 (into 1) or v2 (into 2),
    stepped through the charge equations by hand."""
    a, c, f = (UNITS[name] / UNITS["B"] for name in "ACF")
    v1 = v2 = 0.0
    energy = 0.0
    for n in range(periods):
        held = v2
        v1 = v1 + c * held + (1.0 if into == 1 and n == 0 else 0.0)
        v2 = held - a * v1 - f * held + (1.0 if into == 2 and n == 0 else 0.0)
        energy += v2 * v2
    return energy


# SHAPING
@pytest.mark.parametrize("into", [1, 2])
def test_whole_band_is_the_impulse_energy(into):
    variances = (1e-8, 0.0) if into == 1 else (0.0, 1e-8)
    whole = measure.band_noise(*variances, UNITS, band=(0.0, synth.FS / 2))
    assert whole == pytest.approx(math.sqrt(1e-8 * impulse_energy(into)), rel=1e-6)


def test_band_shares_differ_between_integrators():
    # noise left on v1 reaches the output lowpass, noise on v2 highpass
    share1 = (measure.band_noise(1.0, 0.0, UNITS) / measure.band_noise(1.0, 0.0, UNITS, band=(0.0, 5e6))) ** 2
    share2 = (measure.band_noise(0.0, 1.0, UNITS) / measure.band_noise(0.0, 1.0, UNITS, band=(0.0, 5e6))) ** 2
    assert share1 == pytest.approx(0.7236, abs=2e-3)
    assert share2 == pytest.approx(0.2247, abs=2e-3)


def test_four_times_the_variance_doubles_the_noise():
    once = measure.band_noise(1e-9, 3e-9, UNITS)
    assert measure.band_noise(4e-9, 12e-9, UNITS) == pytest.approx(2 * once, rel=1e-12)


def test_negative_variance_fails():
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.band_noise(-1e-9, 1e-9, UNITS)


# SAMPLED VARIANCES
def values(**given):
    base = {name: 0.0 for name in measure.NOISE_NAMES}
    base.update(given)
    return base


def test_capacitor_noise_is_scaled_to_its_integrator():
    first, second = measure.sampled_variances(values(v1=1.0, g=31.0**2, c=2 * 31.0**2, j=31.0**2), UNITS)
    assert first == pytest.approx(1.0 + 16**2 + 2 * 16**2)
    assert second == pytest.approx(7**2)


@pytest.mark.parametrize("order", [("f", "a"), ("a", "f")])
def test_unequal_capacitors_in_both_orders(order):
    # A has 16 units and F 18, so the same variance weighs more on F
    second = measure.sampled_variances(values(**{order[0]: 1e-9, order[1]: 3e-9}), UNITS)[1]
    weights = {"a": (16 / 31) ** 2, "f": (18 / 31) ** 2}
    assert second == pytest.approx(weights[order[0]] * 1e-9 + weights[order[1]] * 3e-9)


def test_missing_variance_fails():
    partial = values()
    del partial["a"]
    with pytest.raises(measure.MeasureError, match="a"):
        measure.sampled_variances(partial, UNITS)


# HAND FIGURE
def test_ktc_figure():
    # 4 kT (G + C) / D^2 on v1 and 4 kT (A + F + J) / B^2 on v2, with 50 fF units
    assert measure.ktc_noise(UNITS, 27.0) * 1e6 == pytest.approx(108.8, abs=0.1)
    assert measure.ktc_noise(UNITS, 27.0, unit_cap=200e-15) == pytest.approx(measure.ktc_noise(UNITS, 27.0) / 2)


# COMMAND LINE
def write_noise(folder, lines):
    for state in ("phase1", "phase2"):
        synthetic.write_gates(folder, state)
        synthetic.write_keepers(folder, state)
    (folder / "noise_sampled.txt").write_text("\n".join(lines) + "\n")


def test_noise_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, [f"{name} = 1e-09" for name in measure.NOISE_NAMES])
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 0
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = measure.band_noise(*measure.sampled_variances(values(**{n: 1e-9 for n in measure.NOISE_NAMES}), synth.load()["units"]), synth.load()["units"])
    assert float(shown["vn_uvrms"]) == pytest.approx(1e6 * expected, rel=1e-6)


def test_garbled_noise_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, ["v1 = 1e-9", "v2 is small"])
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "line 2 is not 'name = value'" in capsys.readouterr().err


def test_noise_in_a_wrong_state_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, [f"{name} = 1e-09" for name in measure.NOISE_NAMES])
    synthetic.write_gates(tmp_path, "phase2", wrong=("sig_lcm2",))
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "phase2: sig_lcm2 not at the rail" in capsys.readouterr().err


def test_noise_with_a_latch_off_its_state_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, [f"{name} = 1e-09" for name in measure.NOISE_NAMES])
    synthetic.write_keepers(tmp_path, "phase1", {"en_loop_l2": -3.4e-4})
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "phase1: the keepers of en_loop_l2 carry more than" in capsys.readouterr().err
