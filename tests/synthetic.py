import re

import numpy as np

from kelbiq import measure, synth

VCM = 0.9
VDD = 1.8
CLOCK_EDGE = 0.3e-9


# WAVES
class Wave:
    """A piecewise-linear wave given by its corners."""

    def __init__(self, times, values):
        self.times = np.asarray(times, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if np.any(np.diff(self.times) <= 0):
            raise ValueError("corner times must rise")

    def __call__(self, moments):
        return np.interp(moments, self.times, self.values)

    def __add__(self, other):
        times = np.union1d(self.times, other.times)
        return Wave(times, self(times) + other(times))

    def __rmul__(self, factor):
        return Wave(self.times, factor * self.values)

    def __neg__(self):
        return Wave(self.times, -self.values)

    def __sub__(self, other):
        return self + (-other)


def constant(level, end):
    return Wave([0.0, end], [level, level])


def clock(rises, high_time, end, inverted=False):
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + CLOCK_EDGE, rise + high_time, rise + high_time + CLOCK_EDGE]
        values += [0.0, VDD, VDD, 0.0]
    times.append(end)
    values.append(0.0)
    wave = Wave(times, values)
    return Wave(wave.times, VDD - wave.values) if inverted else wave


def steps(starts, levels, edge, end, initial=0.0):
    times, values = [0.0], [initial]
    previous = initial
    for start, level in zip(starts, levels):
        times += [start, start + edge]
        values += [previous, level]
        previous = level
    times.append(end)
    values.append(previous)
    return Wave(times, values)


def filter_output(rises, period, held, settled, end, glitch=0.0):
    """v2 as the circuit shows it: v2a through phase 1, v2 from the middle of phase 2 on.

    glitch scales a spike of clock feedthrough, which follows v2a, in the first 3 ns
    after each rising edge.
    """
    times, values = [0.0], [0.0]
    previous = 0.0
    for rise, first, second in zip(rises, held, settled):
        times += [rise + 0.5e-9, rise + 2e-9, rise + 3.5e-9]
        values += [previous, previous + glitch * first, previous]
        times += [rise + 4e-9, rise + 6e-9, rise + period / 2 + 0.5e-9, rise + period * 0.6]
        values += [previous, first, first, second]
        previous = second
    times.append(end)
    values.append(previous)
    return Wave(times, values)


# FILES
def write(path, waves, labels=None, extra=3000, seed=1):
    """Write waves as ngspice wrdata does, on an uneven time grid through every corner."""
    names = list(waves)
    end = max(wave.times[-1] for wave in waves.values())
    corners = np.concatenate([wave.times for wave in waves.values()])
    spread = np.random.default_rng(seed).uniform(0, end, extra)
    grid = np.union1d(corners, spread)
    grid = grid[grid <= end]
    labels = labels or ["time"] + [f"v({name})" for name in names]
    table = np.column_stack([grid] + [waves[name](grid) for name in names])
    lines = [" ".join(f"{label:<16}" for label in labels)]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_complex(path, freq, vectors):
    labels = ["frequency"]
    columns = [np.asarray(freq, dtype=float)]
    for name, values in vectors.items():
        labels += [name, name]
        columns += [np.real(values), np.imag(values)]
    table = np.column_stack(columns)
    lines = [" ".join(f"{label:<16}" for label in labels)]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


# FILTER RECORDS
def filter_record(x, units, case, gain=1.0, harmonics=(), common=0.0, inverted=False, glitch=0.0):
    """Waves of a tone or sweep bench whose output is x filtered by the charge equations.

    harmonics holds (order, fundamental bin, amplitude) added to the output samples.
    common is the output common mode at the record's first output sample, and
    glitch the relative height of a spike just after each rising clock edge.
    """
    period, count = case["period"], len(x)
    rises = case["first_rise"] + np.arange(count) * period
    end = rises[-1] + period
    _, settled, held = synth.charge_run(np.asarray(x), units)
    settled, held = gain * settled, gain * held
    n = np.arange(count)
    for order, place, amplitude in harmonics:
        extra = amplitude * np.sin(2 * np.pi * order * place * n / case["samples"])
        settled, held = settled + extra, held + extra

    x_wave = steps(rises + case["input_delay"], x, 1e-9, end)
    y_wave = filter_output(rises, period, held, settled, end, glitch)
    first_sample = rises[case["settle_periods"] + 1] - case["output_lead"]
    drift = Wave([0.0, first_sample + 20e-9, first_sample + 2e-6, end], [common, common, 0.0, 0.0])
    middle = constant(VCM, end)
    return {
        "clk": clock(rises, period / 2, end, inverted),
        "inp": middle + 0.5 * x_wave,
        "inn": middle - 0.5 * x_wave,
        "outp": middle + 0.5 * y_wave + drift,
        "outn": middle - 0.5 * y_wave + drift,
        "vcm": middle,
    }


def tone_input(case, periods):
    n = np.arange(periods)
    return case["amplitude"] * np.sin(2 * np.pi * case["bin"] * n / case["samples"])


# SPICE INCLUDES
def pwl_sources(text, vdd=VDD):
    """Corner lists of every PWL source in an include, by source name."""
    sources = {}
    for found in re.finditer(r"(?ms)^(\w+)\s+(\S+)\s+(\S+)\s+PWL\((.*?)\)", text):
        words = re.sub(r"(?m)^\+", " ", found[4]).replace("{vdd}", repr(vdd)).split()
        times = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in words[0::2]]
        sources[found[1].lower()] = Wave(times, [float(word) for word in words[1::2]])
    return sources


def write_gates(folder, state, rail=1.8, wrong=()):
    """The state's gate lines at their rails, but the lines named in wrong."""
    levels = measure.gate_levels(measure.LOOP_STATES[state])
    lines = [f"v(vdd) = {rail:.6e}"]
    for net, level in levels.items():
        volts = rail * (1 - level if net in wrong else level)
        lines.append(f"v({net}) = {volts:.6e}")
    (folder / f"gates_{state}.txt").write_text("\n".join(lines) + "\n")


def write_keepers(folder, state, currents=None):
    """Keeper currents of the state's latches, 1 pA each but those given."""
    currents = {latch: 1e-12 for latch in measure.KEEPERS} | (currents or {})
    lines = [f"keep_{latch} = {current:.6e}" for latch, current in currents.items()]
    (folder / f"keepers_{state}.txt").write_text("\n".join(lines) + "\n")
