import subprocess

import numpy as np
import pytest

from conftest import compile_with_model
from kelbiq import model_bench, stimulus, synth

GAINS_DB = [(50.0, 70.0), (70.0, 50.0)]
OFFSETS = {1: 1.3e-3, 2: -0.7e-3}   # amplifier offsets, which the fit drops
PARKED_LEVEL = 0.05
PARKED_CYCLES = 30

# Both integrators accumulate a held input with the loop open, as in the ratio test, so
# each one leaks only through its own OTA's gain.
PARKED_RUN = """\
`timescale 1ns / 1ps
module parked_run;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real x = 0.0;
  real out, out3, test;

  kelbiq_model dut (
    .clk(clk), .x(x), .en_sig(1'b1), .en_loop(1'b0), .rst(rst), .tsel(1'b1), .order3(1'b0),
    .out(out), .out3(out3), .test(test)
  );

  initial begin
    string path;
    real level;
    int cycles, file;

    if (!$value$plusargs("output=%s", path)) $fatal(1, "parked_run: no +output=PATH");
    if (!$value$plusargs("level=%f", level)) $fatal(1, "parked_run: no +level=VALUE");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "parked_run: no +cycles=COUNT");
    file = $fopen(path, "w");

    // RESET
    repeat (2) begin
      #50 clk = 1'b1;
      #4 x = level;
      #46 clk = 1'b0;
    end

    // ACCUMULATE
    #50 clk = 1'b1;
    rst = 1'b0;
    repeat (cycles) begin
      #50 clk = 1'b0;
      #50 clk = 1'b1;
      #1 $fwrite(file, "%.17e %.17e\\n", test, out);
    end
    $fclose(file);
    $finish;
  end

endmodule
"""


@pytest.fixture(scope="module")
def units():
    return synth.load()["units"]


@pytest.fixture(scope="module")
def units3():
    return synth.load()["third_order"]["units"]


@pytest.fixture(scope="module")
def parked_program(tmp_path_factory):
    return compile_with_model(tmp_path_factory.mktemp("parked"), "parked_run", PARKED_RUN)


@pytest.fixture(scope="module")
def record_program(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("record"))


# SYNTHETIC BLOCK RECORD
def block_walk(x, units):
    """Integrator outputs of the parked block walk with ideal charge steps.

    INT1 takes -G/D x as phase 1 ends and holds through phase 2. INT2 takes the I step
    of a change in x as phase 1 ends and -J/B x as phase 2 ends.
    """
    B, D, G, I, J = (units[name] for name in "BDGIJ")
    v1, v2a, v2 = (np.zeros(len(x)) for _ in range(3))
    last1 = last2 = last_x = 0.0
    for n, now in enumerate(x):
        v1[n] = last1 - G / D * now
        v2a[n] = last2 + I / B * (now - last_x)
        v2[n] = v2a[n] - J / B * now
        last1, last2, last_x = v1[n], v2[n], now
    return v1, v2a, v2


def block_record(x, units, gains_db):
    """A transient record of the block bench in which each summing node sits at
    offset - v / gain for its own stage's gain. The phases change 1 ns after the clock
    edges, as the phase generator's do, and every phase ends settled."""
    period, first = stimulus.PERIOD, stimulus.FIRST_RISE
    held = np.concatenate([x, np.full(3, x[-1])])
    v1, v2a, v2 = block_walk(held, units)
    time = np.arange(0, first + (len(x) + 2) * period, 0.5e-9)
    clock = np.where(((time - first) % period) < period / 2, 1.8, 0.0) * (time >= first)
    phase = np.floor((time - first - 1e-9) / (period / 2)).astype(int)
    cycle, second = phase // 2, phase % 2 == 1
    started = cycle >= 0
    index = np.clip(cycle, 0, len(held) - 1)
    int1 = np.where(started, v1[index], 0.0)
    int2 = np.where(started, np.where(second, v2[index], v2a[index]), 0.0)

    data = {"time": time, "clk": clock, "vcm": np.zeros_like(time)}
    for stage, output, names in ((1, int1, ("xdut.v1", "xdut.sum1")), (2, int2, ("out", "xdut.sum2"))):
        node = OFFSETS[stage] - output * 10 ** (-gains_db[stage - 1] / 20)
        data[names[0] + "p"], data[names[0] + "n"] = output / 2, -output / 2
        data[names[1] + "p"], data[names[1] + "n"] = node / 2, -node / 2
    return data


def fitted_file(folder, units, units3, gains_db):
    x = model_bench.block_input()
    readings = model_bench.block_readings(block_record(x, units, gains_db), x)
    parameters, figures = model_bench.fitted_parameters(units, units3, readings)
    path = folder / "model.params"
    model_bench.write_parameters(path, parameters, "fitted from a synthetic block record")
    return path, figures


# EXPECTED LEAKS
def parked_poles(units, inverse):
    """Factor by which each integrator keeps its last step from one cycle to the next."""
    B, D, G, I, J = (units[name] for name in "BDGIJ")
    k1, k2 = inverse
    return (D + D * k1) / (D + (D + G) * k1), (B + (B + I) * k2) / (B + (B + I + J) * k2)


def closed_loop_dc(units, inverse):
    A, C, F, G, J = (units[name] for name in "ACFGJ")
    k1, k2 = inverse
    return (A * G - J * (G + C) * k1) / (A * C + F * (G + C) * k1 + (A + F + J) * (G + C) * k1 * k2)


def measured_poles(program, path, folder):
    record = folder / "parked.txt"
    result = subprocess.run(["vvp", "-n", str(program), f"+params={path}", f"+output={record}",
                             f"+level={PARKED_LEVEL}", f"+cycles={PARKED_CYCLES}"],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    table = np.loadtxt(record)
    assert table.shape == (PARKED_CYCLES, 2)
    steps = np.diff(table, axis=0)
    assert np.all(steps < 0), "both integrators must move against a positive input"
    return tuple(float(np.mean(steps[1:, column] / steps[:-1, column])) for column in range(2))


# CASES
@pytest.mark.parametrize("gains_db", GAINS_DB, ids=["int1_50db", "int1_70db"])
def test_fit_hands_each_stage_its_own_gain(units, units3, tmp_path, gains_db):
    path, figures = fitted_file(tmp_path, units, units3, gains_db)
    parameters = model_bench.read_parameters(path)
    for stage, gain_db in zip(model_bench.FITTED_STAGES, gains_db):
        assert figures[f"a0_int{stage}_db"] == pytest.approx(gain_db, abs=1e-6)
        assert figures[f"amin_int{stage}_db"] == pytest.approx(gain_db, abs=1e-6)
        assert parameters[f"int{stage}_inverse_gain_0"] == pytest.approx(10 ** (-gain_db / 20), rel=1e-6)
        for power in range(1, model_bench.ORDER + 1):
            assert abs(parameters[f"int{stage}_inverse_gain_{power}"]) < 1e-9
        assert abs(parameters[f"int{stage}_unsettled_0"]) < 1e-9
        assert abs(parameters[f"int{stage}_unsettled_1"]) < 1e-9


@pytest.mark.parametrize("gains_db", GAINS_DB, ids=["int1_50db", "int1_70db"])
def test_each_stage_leaks_through_its_own_gain(units, units3, parked_program, tmp_path, gains_db):
    path, _ = fitted_file(tmp_path, units, units3, gains_db)
    inverse = [10 ** (-gain / 20) for gain in gains_db]
    expected = parked_poles(units, inverse)
    swapped = parked_poles(units, inverse[::-1])
    lost = parked_poles(units, [0.0, 0.0])
    measured = measured_poles(parked_program, path, tmp_path)

    # a swap moves each leak tenfold, a lost gain takes it to zero
    for stage in range(2):
        leak, wanted = 1 - measured[stage], 1 - expected[stage]
        assert leak == pytest.approx(wanted, rel=1e-6), f"INT{stage + 1} leaks {leak:.6g}, expected {wanted:.6g}"
        assert abs(leak - (1 - swapped[stage])) > 0.5 * wanted
        assert abs(leak - (1 - lost[stage])) > 0.5 * wanted


@pytest.mark.parametrize("gains_db", GAINS_DB, ids=["int1_50db", "int1_70db"])
def test_closed_loop_dc_gain_with_unequal_gains(units, units3, record_program, tmp_path, gains_db):
    path, _ = fitted_file(tmp_path, units, units3, gains_db)
    inverse = [10 ** (-gain / 20) for gain in gains_db]
    y = model_bench.run_model(record_program, path, np.full(400, 0.1), tmp_path)
    assert y[-1] == pytest.approx(0.1 * closed_loop_dc(units, inverse), rel=1e-9)
    assert abs(y[-1] - 0.1 * closed_loop_dc(units, inverse[::-1])) > 1e-5


def test_section_takes_int2_fitted_terms(units, units3, tmp_path):
    path, _ = fitted_file(tmp_path, units, units3, GAINS_DB[0])
    parameters = model_bench.read_parameters(path)
    assert parameters["int3_inverse_gain_0"] == pytest.approx(10 ** (-GAINS_DB[0][1] / 20), rel=1e-6)
    for power in range(model_bench.ORDER + 1):
        assert parameters[f"int3_inverse_gain_{power}"] == parameters[f"int2_inverse_gain_{power}"]
    for power in range(2):
        assert parameters[f"int3_unsettled_{power}"] == parameters[f"int2_unsettled_{power}"]
