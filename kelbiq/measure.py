import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from kelbiq import synth

CM_LIMIT = 0.020
SETTLE_BAND = 0.020
LOGIC_LOW = 0.3  # share of the supply
LOGIC_HIGH = 0.7
INPUT_SAMPLE = 0.4  # share of the period after the rising edge
CORNER_DROP_DB = 3.01
HARMONICS = range(2, 10)

CASE_KEYS = {
    "tone": ("period", "first_rise", "output_lead", "settle_periods", "samples", "bin"),
    "sweep": ("period", "first_rise", "output_lead", "settle_periods", "samples", "passband_bin", "corner_bins", "stop_bin"),
    "ratio": ("levels", "accumulate_cycles", "read_times", "window", "check_times", "tlvl", "tdone"),
    "startup": ("period", "first_rise", "output_lead", "settle_periods", "samples", "bin"),
    "startup3": ("period", "first_rise", "output_lead", "settle_periods", "samples", "bin"),
    "tone3": ("period", "first_rise", "output_lead", "settle_periods", "samples", "bin", "mode_edge"),
    "sweep3": ("period", "first_rise", "output_lead", "settle_periods", "samples", "passband_bin", "corner_bins", "stop_bin"),
}
OUTPUTS = {"tone": ("outp", "outn"), "sweep": ("outp", "outn"), "tone3": ("out3p", "out3n"), "sweep3": ("out3p", "out3n")}
MODE_CHANGE_BAND = 0.01  # of the settled tone's amplitude


class MeasureError(Exception):
    pass


# RECORDS
def _name(label):
    label = label.strip().lower()
    found = re.fullmatch(r"v\((.*)\)", label)
    return found[1] if found else label


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    header = [_name(label) for label in lines[0].split()]
    if not header or header[0] not in ("time", "frequency"):
        raise MeasureError(f"{path}: the header does not start with time or frequency")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a row of numbers") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    table = np.array(rows)

    # A complex vector is written as two columns of one name
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: column {name} holds NaN or infinity")
    scale = columns[header[0]]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {header[0]} runs backwards")
    return columns


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name} (the record has {', '.join(data)})")
    return data[name]


def waves(data, *names):
    """Time and the named real columns of a transient record."""
    if "time" not in data:
        raise MeasureError("the record is not a transient (no time column)")
    found = [column(data, name) for name in names]
    for name, values in zip(names, found):
        if np.iscomplexobj(values):
            raise MeasureError(f"column {name} is complex in a transient record")
    return data["time"], *found


def at(time, wave, moments):
    moments = np.asarray(moments, dtype=float)
    outside = moments[(moments < time[0]) | (moments > time[-1])]
    if outside.size:
        raise MeasureError(
            f"a sample at {outside[0] * 1e6:.4f} us lies outside the record "
            f"({time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us)"
        )
    return np.interp(moments, time, wave)


def window_mean(time, wave, centre, width):
    start, stop = centre - width / 2, centre + width / 2
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = at(time, wave, points)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / width)


def rising_edges(time, clock, period=None):
    low, high = clock.min(), clock.max()
    if high - low < 0.1:
        raise MeasureError(f"the clock does not switch (it spans {high - low:.3f} V)")
    middle = (low + high) / 2
    index = np.nonzero((clock[:-1] < middle) & (clock[1:] >= middle))[0]
    fraction = (middle - clock[index]) / (clock[index + 1] - clock[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    if period is not None and edges.size > 1:
        spacing = float(np.median(np.diff(edges)))
        if abs(spacing / period - 1) > 0.01:
            raise MeasureError(f"the clock period is {spacing * 1e9:.2f} ns, the case expects {period * 1e9:.2f} ns")
    return edges


def numbered_edges(time, clock, case, needed):
    """Rising edges by period number, counted from the case's first rising edge.

    A record may start late (a transient with a start time), so the edges are
    numbered from the clock's timing in the case and not from the first one seen.
    """
    period = case["period"]
    edges = rising_edges(time, clock, period)
    numbers = np.rint((edges - case["first_rise"]) / period).astype(int)
    if np.any(np.abs(edges - case["first_rise"] - numbers * period) > period / 4):
        raise MeasureError("the rising clock edges are off the case's clock timing")
    if np.any(np.diff(numbers) != 1):
        raise MeasureError("the clock has a missing or doubled rising edge")
    found = dict(zip(numbers.tolist(), edges))
    missing = [number for number in needed if number not in found]
    if missing:
        raise MeasureError(
            f"the record lacks rising clock edges {missing[0]} to {missing[-1]} "
            f"(it holds {numbers[0] if numbers.size else 'none'} to {numbers[-1] if numbers.size else 'none'})"
        )
    return np.array([found[number] for number in needed])


def sample_times(time, clock, case):
    """Times at which x(n) and y(n) are read, for the record's periods."""
    first, count = case["settle_periods"], case["samples"]
    edges = numbered_edges(time, clock, case, range(first, first + count + 1))

    # the pin kicks when the phase-1 switches open at the falling edge, so x is read before
    return edges[:-1] + INPUT_SAMPLE * case["period"], edges[1:] - case["output_lead"]


def held_samples(data, case, outputs=("outp", "outn")):
    """x(n) late in phase 1 and y(n) at the end of phase 2, for the record's periods."""
    time, clock, inp, inn, outp, outn, vcm = waves(data, "clk", "inp", "inn", *outputs, "vcm")
    input_times, output_times = sample_times(time, clock, case)
    x = at(time, inp - inn, input_times)
    y = at(time, outp - outn, output_times)
    common = at(time, (outp + outn) / 2 - vcm, output_times[:1])[0]
    return x, y, common


def check_common_mode(common):
    if abs(common) > CM_LIMIT:
        raise MeasureError(
            f"the output common mode at the first sample is {common * 1e3:+.1f} mV from vcm, "
            f"beyond {CM_LIMIT * 1e3:.0f} mV, so the record started before the filter settled"
        )


# SPECTRA
def folded_bin(harmonic, fundamental, length):
    place = (harmonic * fundamental) % length
    return min(place, length - place)


def thd_db(spectrum, fundamental, harmonics=HARMONICS):
    length = len(spectrum)
    power = np.abs(spectrum) ** 2
    bins = [folded_bin(order, fundamental, length) for order in harmonics]
    if any(place in (0, fundamental) for place in bins):
        raise MeasureError(f"a harmonic of bin {fundamental} of {length} folds onto DC or the fundamental")
    total = sum(power[place] for place in bins)
    if power[fundamental] <= 0:
        raise MeasureError(f"the output has no tone at bin {fundamental}")
    if total <= 0:
        raise MeasureError("the record has no harmonic power at all")
    return 10 * math.log10(total / power[fundamental])


def ratio_at(x_spectrum, y_spectrum, place):
    if abs(x_spectrum[place]) <= 1e-9 * np.abs(x_spectrum).max():
        raise MeasureError(f"the input has no tone at bin {place}")
    return y_spectrum[place] / x_spectrum[place]


# BENCHES
def h_error_pct(x_spectrum, y_spectrum, place, units, response=synth.h_syn):
    """100 |H_meas - H_syn| / |H_syn| at one bin of a coherent record."""
    measured = ratio_at(x_spectrum, y_spectrum, place)
    expected = response(np.exp(2j * np.pi * place / len(x_spectrum)), units)
    return 100 * abs(measured - expected) / abs(expected), measured


def tone(data, case, units, outputs=("outp", "outn"), response=synth.h_syn):
    x, y, common = held_samples(data, case, outputs)
    place = case["bin"]
    x_spectrum, y_spectrum = np.fft.fft(x), np.fft.fft(y)
    error, measured = h_error_pct(x_spectrum, y_spectrum, place, units, response)
    figures = {
        "h_err_pct": error,
        "thd_db": thd_db(y_spectrum, place),
        "gain_db": 20 * math.log10(abs(measured)),
        "cm_first_mv": 1e3 * common,
    }
    return figures, common


def sweep(data, case, units, outputs=("outp", "outn")):
    x, y, common = held_samples(data, case, outputs)
    x_spectrum, y_spectrum = np.fft.fft(x), np.fft.fft(y)
    rate = 1 / case["period"]

    def gain(place):
        return 20 * math.log10(abs(ratio_at(x_spectrum, y_spectrum, place)))

    passband = gain(case["passband_bin"])
    level = passband - CORNER_DROP_DB
    corner = sorted(case["corner_bins"])
    points = [(math.log(place * rate / len(x)), gain(place)) for place in corner]
    crossing = None
    for (low_f, low_g), (high_f, high_g) in zip(points, points[1:]):
        if low_g >= level >= high_g and low_g > high_g:
            crossing = low_f + (low_g - level) / (low_g - high_g) * (high_f - low_f)
            break
    if crossing is None:
        span = [f"{place * rate / len(x) / 1e6:.3f}" for place in (corner[0], corner[-1])]
        raise MeasureError(f"the -3 dB point lies outside {span[0]} to {span[1]} MHz")
    figures = {
        "gain_100k_db": passband,
        "f3db_mhz": math.exp(crossing) / 1e6,
        "atten_4m_db": -gain(case["stop_bin"]),
        "cm_first_mv": 1e3 * common,
    }
    return figures, common


def mode_change(data, case, outputs=("out3p", "out3n")):
    """Periods from the core's order3 edge (the mode lines' change, two rising clk edges after
    the top's order3 pin) until out3, and every later sample of the record, lies within 1 %
    of the settled tone fitted to the record."""
    time, clock, outp, outn = waves(data, "clk", *outputs)
    period, first = case["period"], case["settle_periods"]
    edge_period = int(round((case["mode_edge"] - case["first_rise"]) // period))
    last = first + case["samples"]
    edges = numbered_edges(time, clock, case, range(edge_period, last + 1))
    y = at(time, outp - outn, edges[1:] - case["output_lead"])
    record = y[first - edge_period:]
    place = case["bin"]
    spectrum = np.fft.fft(record)
    amplitude = 2 * abs(spectrum[place]) / len(record)
    if amplitude <= 0:
        raise MeasureError("out3 carries no tone in the record")
    n = np.arange(edge_period, last) - first
    settled = 2 * (spectrum[place] * np.exp(2j * np.pi * place * n / len(record))).real / len(record)
    outside = np.nonzero(np.abs(y - settled) > MODE_CHANGE_BAND * amplitude)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def check_sequence(data, case):
    """Fail unless tlvl and tdone show the case's sequence at each of its check times."""
    time, vdd, tlvl, tdone = waves(data, "vdd", "tlvl", "tdone")
    moments = case["check_times"]
    if not moments or not len(moments) == len(case["tlvl"]) == len(case["tdone"]):
        raise MeasureError("the case's check_times, tlvl and tdone differ in length or are empty")
    rail = at(time, vdd, moments)
    if np.any(rail < 0.5):
        raise MeasureError("the supply is below 0.5 V at a check time")
    for name, wave, expected in (("tlvl", tlvl, case["tlvl"]), ("tdone", tdone, case["tdone"])):
        shares = at(time, wave, moments) / rail
        for cycle, (share, wanted) in enumerate(zip(shares, expected)):
            if LOGIC_LOW < share < LOGIC_HIGH:
                raise MeasureError(f"{name} sits at {share:.2f} of the supply in cycle {cycle}")
            if int(share >= LOGIC_HIGH) != wanted:
                raise MeasureError(f"{name} is {int(share >= LOGIC_HIGH)} in cycle {cycle}, the sequence has {wanted}")


def ratio(data, case, units):
    check_sequence(data, case)
    time, testp, testn, outp, outn, vcm = waves(data, "testp", "testn", "outp", "outn", "vcm")
    low, high = case["levels"]
    if high == low:
        raise MeasureError("the two levels are equal")
    count = case["accumulate_cycles"]
    width = case["window"]
    for moment in case["read_times"]:
        for name, common in (("test pins", (testp + testn) / 2 - vcm), ("outputs", (outp + outn) / 2 - vcm)):
            offset = window_mean(time, common, moment, width)
            if abs(offset) > CM_LIMIT:
                raise MeasureError(
                    f"the {name}' common mode is {offset * 1e3:+.1f} mV from vcm at the read at "
                    f"{moment * 1e6:.3f} us, beyond {CM_LIMIT * 1e3:.0f} mV"
                )
    first = [window_mean(time, testp - testn, moment, width) for moment in case["read_times"]]
    second = [window_mean(time, outp - outn, moment, width) for moment in case["read_times"]]

    first_ratio = -(first[1] - first[0]) / (count * (high - low))
    second_ratio = -(second[1] - second[0]) / (count * (high - low))
    first_design = units["G"] / units["D"]
    second_design = units["J"] / units["B"]
    return {
        "err1_pct": 100 * (first_ratio / first_design - 1),
        "err2_pct": 100 * (second_ratio / second_design - 1),
        "g_over_d": first_ratio,
        "j_over_b": second_ratio,
        "v1_level0_v": first[0],
        "v1_level1_v": first[1],
        "v2_level0_v": second[0],
        "v2_level1_v": second[1],
    }


def _last_exit(time, deviation):
    """Time at which |deviation| last falls back inside the band, or None if it ends outside."""
    outside = np.nonzero(np.abs(deviation) > SETTLE_BAND)[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        return None
    edge = math.copysign(SETTLE_BAND, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def startup(data, case, units=None, third=False):
    """Start-up time of the common modes from the ramp, and the held tone's record at the
    end: its DC term (the offset) and its error against H(z). In third-order mode the section's
    common mode counts too, and the tone is read at out3 against H3(z)."""
    time, clock, vdd, vcm, inp, inn, v1p, v1n, outp, outn = waves(
        data, "clk", "vdd", "vcm_ref", "inp", "inn", "v1p", "v1n", "outp", "outn")
    final = vdd[-1]
    if final < 0.5:
        raise MeasureError(f"vdd ends at {final:.3f} V, so the supply never came up")
    reached = np.nonzero(vdd >= 0.9 * final)[0][0]
    if reached == 0:
        ramp_done = time[0]
    else:
        fraction = (0.9 * final - vdd[reached - 1]) / (vdd[reached] - vdd[reached - 1])
        ramp_done = time[reached - 1] + fraction * (time[reached] - time[reached - 1])

    exits = [_last_exit(time, (v1p + v1n) / 2 - vcm), _last_exit(time, (outp + outn) / 2 - vcm)]
    response = synth.h_syn
    if third:
        _, outp, outn = waves(data, "out3p", "out3n")
        exits.append(_last_exit(time, (outp + outn) / 2 - vcm))
        response = synth.h_syn3
    settled = None not in exits
    finish = max(exits) if settled else time[-1]

    # Edges are taken once the supply is up, because a clock high while the supply ramps
    # through mid-swing crosses the threshold on its own. A coherent tone has no DC term,
    # so the record's mean is the offset.
    up = time >= ramp_done
    input_times, output_times = sample_times(time[up], clock[up], case)
    x = at(time, inp - inn, input_times)
    y = at(time, outp - outn, output_times)
    x_spectrum, y_spectrum = np.fft.fft(x), np.fft.fft(y)
    error, _ = h_error_pct(x_spectrum, y_spectrum, case["bin"], synth.load()["units"] if units is None else units,
                           response)
    figures = {
        "settle_us": max(finish - ramp_done, 0.0) * 1e6,
        "vos_mv": float(np.mean(y)) * 1e3,
        "h_err_pct": error,
    }
    return figures, settled


# LOOP GAIN
def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Return ratio from the two AC runs of the probe in "Striving for small-signal
    stability" (Tian, Visvanathan, Hantgan, Kundert, IEEE Circuits and Devices
    Magazine, 2001).

    The probe joins one side of the loop to node x and puts a zero-volt source Vi
    from x (positive) to the other side, with a current source Ii into x. The
    voltage run drives Vi with 1 and Ii with 0, the current run drives Ii with 1 and
    Vi with 0. Each run gives v(x) and i(Vi), the current that enters Vi at x as
    ngspice reports it. With

        D = 2 (i_voltage v_current - v_voltage i_current) + v_voltage + i_current

    the return ratio is T = D / (1 - D), positive at low frequency for negative
    feedback (the paper's loop gain is -T). The result does not depend on which
    side of the loop faces x. A balanced probe gives the differential and
    common-mode loops from the same formula, with the differential or common-mode
    parts of v(x) and i(Vi).
    """
    v_voltage, i_voltage, v_current, i_current = (
        np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current)
    )
    d = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    return d / (1 - d)


def phase_margin(freq, loop_gain):
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape or freq.size < 2:
        raise MeasureError("the loop gain needs two or more points, one for each frequency")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must be positive and rising")
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it never crosses unity")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, so the feedback is not negative")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never crosses unity")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    return 180 + phase[lower] + fraction * (phase[upper] - phase[lower])


def loop(data):
    if "frequency" not in data:
        raise MeasureError("the record is not an AC analysis (no frequency column)")
    vectors = {name: values for name, values in data.items() if name.startswith("t_")}
    if not vectors:
        raise MeasureError("the record has no loop gain vector t_STATE_MODE")
    figures = {}
    for name, values in vectors.items():
        if not np.iscomplexobj(values):
            raise MeasureError(f"{name} is not complex (write it as real and imaginary columns)")
        figures[f"pm_{name[2:]}_deg"] = phase_margin(data["frequency"], values)
    return {"pm_deg": min(figures.values()), **figures}


# NOISE
NOISE_BAND_HZ = (10e3, 1e6)
NOISE_POINTS = 4001
BOLTZMANN = 1.380649e-23
UNIT_CAP_F = 50e-15
# Capacitors whose charge, sampled in one phase, the next phase dumps into an integrator
SAMPLED_INTO = {"int1": ("G", "C"), "int2": ("A", "F", "J")}
NOISE_NAMES = ("v1", "v2") + tuple(cap.lower() for caps in SAMPLED_INTO.values() for cap in caps)


def band_noise(variance_int1, variance_int2, units, fs=synth.FS, band=NOISE_BAND_HZ):
    """Output noise in the band, in V rms, of sampled white noise left on v1 as phase 1 ends
    and on v2 as phase 2 ends (variances in V^2), shaped by the charge equations."""
    if variance_int1 < 0 or variance_int2 < 0:
        raise MeasureError("a noise variance is negative")
    frequency = np.linspace(band[0], band[1], NOISE_POINTS)
    to_out1, to_out2 = synth.noise_transfer(np.exp(2j * np.pi * frequency / fs), units)
    density = (variance_int1 * np.abs(to_out1) ** 2 + variance_int2 * np.abs(to_out2) ** 2) / (fs / 2)
    return math.sqrt(np.trapezoid(density, frequency))


def sampled_variances(values, units):
    """Differential variance left on v1 and on v2: each integrator's own output noise as its
    phase ends, and the differential noise across every capacitor that it takes charge from
    next, scaled by the capacitor over the feedback capacitor, the branches taken as
    independent."""
    missing = [name for name in NOISE_NAMES if name not in values]
    if missing:
        raise MeasureError(f"no noise variance for {', '.join(missing)}")
    variances = []
    for integrator, own in (("int1", "v1"), ("int2", "v2")):
        feedback = units[synth.FEEDBACK[integrator]]
        total = values[own]
        for cap in SAMPLED_INTO[integrator]:
            share = (units[cap] / feedback) ** 2
            total += share * values[cap.lower()]
        variances.append(total)
    return variances


def ktc_noise(units, temp_c, unit_cap=UNIT_CAP_F):
    """Switch kT/C alone: every switched capacitor samples twice a period on both sides."""
    kt = BOLTZMANN * (temp_c + 273.15)
    variances = []
    for integrator in ("int1", "int2"):
        feedback = units[synth.FEEDBACK[integrator]] * unit_cap
        sampled = sum(units[cap] for cap in SAMPLED_INTO[integrator]) * unit_cap
        variances.append(4 * kt * sampled / feedback**2)
    return band_noise(*variances, units)


def noise(values, units, temp_c):
    return {"vn_uvrms": 1e6 * band_noise(*sampled_variances(values, units), units),
            "ktc_uvrms": 1e6 * ktc_noise(units, temp_c)}


# COMMAND LINE
def _case(bench, path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such case file")
    try:
        case = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    missing = [key for key in CASE_KEYS[bench] if key not in case]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    for key in ("levels", "read_times"):
        if key in CASE_KEYS[bench] and len(case[key]) != 2:
            raise MeasureError(f"{path}: {key} must hold two entries")
    return case


def _show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.7g}")


PROBE_VECTORS = ("v_voltage", "i_voltage", "v_current", "i_current")
GATE_TOLERANCE = 0.1  # share of the supply
KEEPER_LIMIT_A = 1e-7  # a latch held off its state draws vdd / rkeep, over 300 uA

# Retiming latches of the phase generator that the frozen fixture ties to their state
KEEPERS = ("en_sig_l1", "en_loop_l1", "rst_l1", "tsel_l1", "en_sig_l2", "en_loop_l2", "rst_g", "tsel_g",
           "order3_l1", "order3_l2", "order3_g")

# Mode-net levels of each frozen state (clk high is phase 1), in both orders
SECOND_ORDER_STATES = {
    "phase1": {"clk": 1, "en_sig": 1, "en_loop": 1, "rst": 0, "tsel": 0},
    "phase2": {"clk": 0, "en_sig": 1, "en_loop": 1, "rst": 0, "tsel": 0},
    "reset": {"clk": 1, "en_sig": 0, "en_loop": 0, "rst": 1, "tsel": 0},
    "testhold": {"clk": 1, "en_sig": 0, "en_loop": 0, "rst": 0, "tsel": 1},
}
LOOP_STATES = {
    **{state: {**levels, "order3": 0} for state, levels in SECOND_ORDER_STATES.items()},
    **{f"{state}_3": {**levels, "order3": 1} for state, levels in SECOND_ORDER_STATES.items()},
}
# The section's OTA is unbiased in second-order mode, so it has a loop only with order3 high
STATE_AMPLIFIERS = {state: (1, 2, 3) if levels["order3"] else (1, 2) for state, levels in LOOP_STATES.items()}

# Gated lines of the phase generator as (set, name, phase, kind)
GATED_LINES = [
    ("sig", "in1", 1, "or"), ("sig", "lcm2", 2, "and"), ("sig", "rcm1e", 1, "or"),
    ("sig", "rcm2e", 2, "or"), ("sig", "sum1e", 1, "and"), ("sig", "sum2e", 2, "and"),
    ("loop", "in1", 1, "or"), ("loop", "in2", 2, "or"), ("loop", "lcm1", 1, "and"),
    ("loop", "lcm2", 2, "and"), ("loop", "rcm1e", 1, "or"), ("loop", "rcm2e", 2, "or"),
    ("loop", "sum1e", 1, "and"), ("loop", "sum2e", 2, "and"),
]


def gate_levels(levels):
    """Logic level of every switch-gate line for static mode-net levels: an OR line is on in
    its phase or while its set is parked, an AND line only in its phase and while enabled."""
    phase = {1: levels["clk"], 2: 1 - levels["clk"]}
    wanted = {"p1": phase[1], "p2": phase[2], "rst_q": levels["rst"], "tsel_q": levels["tsel"]}
    for group, name, rail, kind in GATED_LINES:
        enabled = levels[f"en_{group}"]
        on = phase[rail] or not enabled if kind == "or" else phase[rail] and enabled
        wanted[f"{group}_{name}"] = int(bool(on))
    wanted["m3"] = levels["order3"]
    wanted["sec_in1"] = int(bool(phase[1] and levels["order3"]))
    for line in list(wanted):
        wanted[f"{line}_b"] = 1 - wanted[line]
    return wanted


def read_values(path, voltages=True):
    """Values printed by ngspice as 'v(net) = value' lines, or as 'name = value' lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    pattern = r"\s*v\(([\w.]+)\)\s*=\s*(\S+)\s*" if voltages else r"\s*(\w+)\s*=\s*(\S+)\s*"
    form = "v(net) = value" if voltages else "name = value"
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = re.fullmatch(pattern, line)
        if not found:
            raise MeasureError(f"{path}: line {number} is not '{form}'")
        try:
            values[found[1].lower()] = float(found[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number} has no number") from None
    return values


def check_gates(voltages, state):
    """Fail when a switch gate of the frozen state is off its rail."""
    if "vdd" not in voltages:
        raise MeasureError(f"{state}: no supply voltage among the levels")
    rail = voltages["vdd"]
    wanted = gate_levels(LOOP_STATES[state])
    missing = sorted(set(wanted) - set(voltages))
    if missing:
        raise MeasureError(f"{state}: no level for {', '.join(missing)}")
    wrong = sorted(net for net, level in wanted.items()
                   if abs(voltages[net] - level * rail) > GATE_TOLERANCE * rail)
    if wrong:
        raise MeasureError(f"{state}: {', '.join(wrong)} not at the rail the state needs")


def check_keepers(currents, state):
    """Fail when a latch keeper of the frozen state carries current, and return the largest
    magnitude. A keeper only carries current while its latch is off the state's rail."""
    missing = [latch for latch in KEEPERS if f"keep_{latch}" not in currents]
    if missing:
        raise MeasureError(f"{state}: no keeper current for {', '.join(missing)}")
    magnitudes = {latch: abs(currents[f"keep_{latch}"]) for latch in KEEPERS}
    heavy = [latch for latch, current in magnitudes.items() if not current <= KEEPER_LIMIT_A]
    if heavy:
        raise MeasureError(f"{state}: the keepers of {', '.join(heavy)} carry more than {KEEPER_LIMIT_A:g} A")
    return max(magnitudes.values())


def check_state(folder, state):
    """Gate check and keeper check of one frozen state; returns the largest keeper current."""
    folder = pathlib.Path(folder)
    check_gates(read_values(folder / f"gates_{state}.txt"), state)
    return check_keepers(read_values(folder / f"keepers_{state}.txt", voltages=False), state)


def read_loop(folder, amplifiers=(1, 2, 3)):
    """Loop gains from the loop bench's files loop_STATE_OTA_MODE.dat, each holding the
    probe quantities of the voltage and current runs."""
    joined = {}
    for state in LOOP_STATES:
        for amplifier in (number for number in amplifiers if number in STATE_AMPLIFIERS[state]):
            for mode in ("dm", "cm"):
                name = f"{state}_{amplifier}_{mode}"
                data = read_wrdata(pathlib.Path(folder) / f"loop_{name}.dat")
                missing = [key for key in PROBE_VECTORS if key not in data]
                if missing:
                    raise MeasureError(f"loop_{name}.dat has no {', '.join(missing)}")
                flat = [key for key in PROBE_VECTORS if not np.iscomplexobj(data[key])]
                if flat:
                    raise MeasureError(f"loop_{name}.dat: {', '.join(flat)} not complex (write real and imaginary columns)")
                if "frequency" in joined and not np.array_equal(joined["frequency"], data["frequency"]):
                    raise MeasureError(f"loop_{name}.dat has another frequency grid")
                joined["frequency"] = data["frequency"]
                joined[f"t_{name}"] = tian_loop_gain(*(data[key] for key in PROBE_VECTORS))
    return joined


def run(bench, folder, case_path, amplifiers=(1, 2, 3)):
    if bench == "loop":
        keeper = max(check_state(folder, state) for state in LOOP_STATES)
        _show({**loop(read_loop(folder, amplifiers)), "keeper_na": 1e9 * keeper})
        return
    if bench == "noise":
        keeper = max(check_state(folder, state) for state in ("phase1", "phase2"))
        values = read_values(pathlib.Path(folder) / "noise_sampled.txt", voltages=False)
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise MeasureError("no temperature (SIGNOFF_TEMP is not set)")
        _show({**noise(values, synth.load()["units"], float(temp)), "keeper_na": 1e9 * keeper})
        return
    data = read_wrdata(pathlib.Path(folder) / f"{bench}.dat")

    case = _case(bench, case_path)
    units = synth.load()["units"]
    if bench in ("startup", "startup3"):
        third = bench == "startup3"
        figures, settled = startup(data, case, synth.load()["third_order"]["units"] if third else units, third)
        _show(figures)
        if not settled:
            print("startup: the output common mode did not settle before the end of the record")
        return

    if bench == "ratio":
        _show(ratio(data, case, units))
        return
    if bench == "tone3":
        units3 = synth.load()["third_order"]["units"]
        figures, common = tone(data, case, units3, OUTPUTS[bench], synth.h_syn3)
        figures["mode_change_periods"] = mode_change(data, case)
    elif bench == "sweep3":
        figures, common = sweep(data, case, units, OUTPUTS[bench])
    else:
        figures, common = {"tone": tone, "sweep": sweep}[bench](data, case, units)
    _show(figures)
    check_common_mode(common)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbiq.measure")
    parser.add_argument("bench", choices=["tone", "sweep", "tone3", "sweep3", "ratio", "startup", "startup3", "loop", "noise"])
    parser.add_argument("--dir", help="folder of BENCH.dat (default $SIGNOFF_DIR)")
    parser.add_argument("--case", help="case file (default tests/cases/BENCH.json)")
    parser.add_argument("--amplifiers", type=int, nargs="+", choices=[1, 2, 3], default=[1, 2, 3],
                        help="loop: the OTAs judged (default all three)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no data folder (give --dir or set SIGNOFF_DIR)")
        run(arguments.bench, folder, arguments.case or f"tests/cases/{arguments.bench}.json",
            tuple(arguments.amplifiers))
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
