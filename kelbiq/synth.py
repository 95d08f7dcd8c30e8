import argparse
import copy
import functools
import itertools
import json
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq

FS = 10e6
FC = 1.00e6
SYNTHESIS_FILE = pathlib.Path("build/synthesis.json")
UNIT_RANGE = range(20, 41)   # units in B and D

# ROW FREQUENCIES
PASSBAND_HZ = 100e3
STOPBAND_HZ = 4e6
TONE_BIN = 7
TONE_RECORD = 128
CORNER_DROP_DB = 3.01

# ROW LIMITS
GAIN_LIMIT_DB = 0.3
CORNER_TOLERANCE = 0.03
STOP_LOSS_DB = 34.0
ERROR_LIMIT_PCT = 5.0

# BRANCHES
# Each term is the sign with which the branch's charge enters the charge equations.
BRANCHES = {
    "G": {"from": "x", "to": "int1", "kind": "delay-free", "sample": 1, "transfer": 1, "term": -1},
    "C": {"from": "v2", "to": "int1", "kind": "delay-free", "sample": 1, "transfer": 1, "term": +1},
    "A": {"from": "v1", "to": "int2", "kind": "delay-free", "sample": 2, "transfer": 2, "term": -1},
    "J": {"from": "x", "to": "int2", "kind": "delayed", "sample": 1, "transfer": 2, "term": -1},
    "F": {"from": "v2", "to": "int2", "kind": "delayed", "sample": 1, "transfer": 2, "term": -1},
    "I": {"from": "x", "to": "int2", "kind": "unswitched", "sample": None, "transfer": None, "term": +1},
}
FEEDBACK = {"int1": "D", "int2": "B"}
CAPACITORS = ("A", "B", "C", "D", "F", "G", "I", "J")

# A delay-free branch charges the summing node from the source, and so does an
# unswitched one whenever its source moves, so both invert. A delayed branch
# dumps its sampled charge with the source side back at vcm, so it does not.
KIND_SIGN = {"delay-free": -1, "delayed": +1, "unswitched": -1}


def crossed(name, branches=BRANCHES):
    branch = branches[name]
    return KIND_SIGN[branch["kind"]] != branch["term"]


def branch_table(branches=BRANCHES):
    table = {}
    for name, branch in branches.items():
        table[name] = {
            "from": branch["from"],
            "to": branch["to"],
            "kind": branch["kind"],
            "sample": branch["sample"],
            "transfer": branch["transfer"],
            "crossed": crossed(name, branches),
            "sign": branch["term"],
        }
    return table


# TARGET
def prewarp(fs=FS, fc=FC):
    return math.tan(math.pi * fc / fs)


def denominator(fs=FS, fc=FC):
    k = prewarp(fs, fc)
    root2 = math.sqrt(2.0)
    return (1 + root2 * k + k * k, 2 * k * k - 2, 1 - root2 * k + k * k)


def h_target(z, fs=FS, fc=FC):
    k = prewarp(fs, fc)
    a0, a1, a2 = denominator(fs, fc)
    inverse = 1 / np.asarray(z, dtype=complex)
    return k * k * (1 + inverse) ** 2 / (a0 + a1 * inverse + a2 * inverse**2)


def normalised(fs=FS, fc=FC):
    k = prewarp(fs, fc)
    a0, a1, a2 = denominator(fs, fc)
    f = 1 - a2 / a0
    product = 2 - f + a1 / a0
    a = math.sqrt(product)
    i = k * k / (a0 * (1 - f))
    j = product * (1 - i)
    return {"A": a, "B": 1.0, "C": a, "D": 1.0, "F": f, "G": a, "I": i, "J": j}


# CHARGE EQUATIONS
UNKNOWNS = ("v1", "v2", "v2a", "v3")
ROWS = {"int1": 0, "int2": 1, "sec": 3}


def _size(branches):
    return 4 if any(branch["to"] == "sec" for branch in branches.values()) else 3


def _source(branch, delay, size):
    """What a branch's source puts into its integrator's charge equation, as a row over the
    unknowns and a factor on x. A source sampled in phase 2 reaches an integrator that takes
    charge in phase 1 one period late, and v2 in phase 1 is v2a."""
    late = branch["sample"] == 2 and branch["transfer"] == 1
    factor = delay if late else 1
    row = np.zeros(np.shape(delay) + (size,), dtype=complex)
    if branch["from"] == "x":
        return row, factor
    if branch["from"] == "v2":
        row[..., 1 if late else 2] = factor
    elif branch["from"] == "v1" and branch["sample"] == 2:
        row[..., 0] = 1
    elif branch["from"] == "v3" and branch["sample"] == 1 and branch["to"] == "sec":
        row[..., 3] = 1
    else:
        raise ValueError(f"no charge equation for a branch from {branch['from']} sampled in phase {branch['sample']}")
    return row, 0


def _charge_system(z, caps, branches=BRANCHES):
    """Matrix of the charge equations in v1, v2, v2a (and v3 with the section), and their
    right side for a unit input. Capacitor values may be arrays that broadcast against z."""
    size = _size(branches)
    z = np.asarray(z, dtype=complex)
    shape = np.broadcast(z, *(np.asarray(value) for value in caps.values())).shape or (1,)
    delay = np.broadcast_to(1 / z, shape)
    matrix = np.zeros(shape + (size, size), dtype=complex)
    rhs = np.zeros(shape + (size,), dtype=complex)
    cap = {name: np.broadcast_to(np.asarray(value, dtype=float), shape) for name, value in caps.items()}

    # Unknown order is v1, v2, v2a, v3
    matrix[..., 0, 0] = cap["D"] * (1 - delay)
    matrix[..., 1, 1] = cap["B"]
    matrix[..., 1, 2] = -cap["B"]
    matrix[..., 2, 2] = cap["B"]
    matrix[..., 2, 1] = -cap["B"] * delay
    if size == 4:
        matrix[..., 3, 3] = cap["Bs"] * (1 - delay)
    for name, branch in branches.items():
        term = branch["term"] * cap[name]
        if branch["kind"] == "unswitched":
            rhs[..., 2] += term * (1 - delay)
            continue
        row = ROWS[branch["to"]]
        source, on_x = _source(branch, delay, size)
        matrix[..., row, :] -= term[..., None] * source
        rhs[..., row] += term * on_x
    return matrix, rhs


def responses(z, caps, branches=BRANCHES):
    """Solve the charge equations for a unit input, giving v1, v2 and v2a (v2 during phase 1),
    and v3 when the section is among the branches."""
    matrix, rhs = _charge_system(z, caps, branches)
    solved = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return tuple(solved[..., index] for index in range(matrix.shape[-1]))


def noise_transfer(z, caps, branches=BRANCHES):
    """Transfer to the output v2 of a voltage e1 left on v1 as phase 1 ends and of e2 left
    on v2 as phase 2 ends, as sampled noise enters each integrator."""
    matrix, _ = _charge_system(z, caps, branches)
    rhs = np.zeros(matrix.shape[:-1] + (2,), dtype=complex)
    rhs[..., 0, 0] = caps["D"]
    rhs[..., 1, 1] = caps["B"]
    solved = np.linalg.solve(matrix, rhs)
    return solved[..., 1, 0], solved[..., 1, 1]


def h_syn(z, units, branches=BRANCHES):
    scalar = np.ndim(z) == 0
    result = responses(z, units, branches)[1]
    return result[0] if scalar else result


def charge_run(x, caps, branches=BRANCHES):
    """Step the charge equations sample by sample, giving v1, v2 and v2a, and v3 with the
    section. x may carry leading batch axes."""
    x = np.asarray(x, dtype=float)
    section = _size(branches) == 4
    v1, v2, v2a, v3 = (np.zeros_like(x) for _ in range(4))
    last = {name: np.zeros(x.shape[:-1]) for name in ("x", "v1", "v2", "v3")}
    into = {"int1": [], "int2": [], "sec": []}
    unswitched = []
    damping = 0.0
    for name, branch in branches.items():
        if branch["kind"] == "unswitched":
            unswitched.append(branch["term"] * caps[name] / caps["B"])
        elif branch["from"] == "v3":
            damping -= branch["term"] * caps[name]
        else:
            into[branch["to"]].append((branch, branch["term"] * caps[name]))

    def charge(target, now, held, first=None):
        total = 0.0
        for branch, weight in into[target]:
            late = branch["sample"] == 2 and branch["transfer"] == 1
            if branch["from"] == "x":
                value = last["x"] if late else now
            elif branch["from"] == "v2":
                value = last["v2"] if late else held
            else:
                value = first
            total = total + weight * value
        return total

    for n in range(x.shape[-1]):
        now = x[..., n]
        held = last["v2"] + sum(gain * (now - last["x"]) for gain in unswitched)
        first = last["v1"] + charge("int1", now, held) / caps["D"]
        if section:
            v3[..., n] = (caps["Bs"] * last["v3"] + charge("sec", now, held)) / (caps["Bs"] + damping)
        second = held + charge("int2", now, held, first) / caps["B"]
        v1[..., n], v2[..., n], v2a[..., n] = first, second, held
        last.update(x=now, v1=first, v2=second, v3=v3[..., n])
    return (v1, v2, v2a, v3) if section else (v1, v2, v2a)


# FIGURES
def _z(frequency, fs):
    return np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fs)


def gain_db(frequency, caps, fs=FS):
    return 20 * np.log10(np.abs(h_syn(_z(frequency, fs), caps)))


def corner_frequency(caps, fs=FS, fc=FC):
    """Frequency where the gain is 3.01 dB below the passband gain, or None."""
    level = gain_db(PASSBAND_HZ, caps, fs) - CORNER_DROP_DB
    grid = np.geomspace(2 * PASSBAND_HZ, 0.49 * fs, 400)
    below = np.nonzero(gain_db(grid, caps, fs) < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    low, high = grid[below[0] - 1], grid[below[0]]
    return brentq(lambda f: gain_db(f, caps, fs) - level, low, high, xtol=1e-6)


def figures(caps, fs=FS, fc=FC):
    corner = corner_frequency(caps, fs, fc)
    tone = np.exp(2j * np.pi * TONE_BIN / TONE_RECORD)
    target = h_target(tone, fs, fc)
    return {
        "gain_100k_db": float(gain_db(PASSBAND_HZ, caps, fs)),
        "f3db_mhz": None if corner is None else corner / 1e6,
        "atten_4m_db": float(-gain_db(STOPBAND_HZ, caps, fs)),
        "err_546k_pct": float(100 * abs(h_syn(tone, caps) - target) / abs(target)),
    }


def margins(row_figures, fc=FC):
    """Distance of each figure from its limit, in the figure's unit (negative fails)."""
    corner = row_figures["f3db_mhz"]
    return {
        "gain_100k_db": GAIN_LIMIT_DB - abs(row_figures["gain_100k_db"]),
        "f3db_mhz": -math.inf if corner is None else CORNER_TOLERANCE - abs(corner * 1e6 / fc - 1),
        "atten_4m_db": row_figures["atten_4m_db"] - STOP_LOSS_DB,
        "err_546k_pct": ERROR_LIMIT_PCT - row_figures["err_546k_pct"],
    }


def score(row_figures, exact_margins, fc=FC):
    """Least share, over the rows, of the exact set's margin that a rounded set keeps."""
    kept = margins(row_figures, fc)
    return min(kept[row] / exact_margins[row] for row in kept)


def total_units(units):
    return sum(units[name] for name in CAPACITORS)


# ROUNDING SEARCH
def candidates(values, unit_range):
    for size in unit_range:
        near = [
            [round(values[name] * size) + step for step in (-1, 0, 1)]
            for name in ("G", "F", "I", "J")
        ]
        for shared, f, i, j in itertools.product(*near):
            if min(shared, f, i, j) < 1:
                continue
            yield {"A": shared, "B": size, "C": shared, "D": size, "F": f, "G": shared, "I": i, "J": j}


def search(fs=FS, fc=FC, unit_range=UNIT_RANGE):
    """Best rounded set: the most kept margin on the worst row, then the fewest units."""
    values = normalised(fs, fc)
    exact = margins(figures(values, fs, fc), fc)
    best = None
    count = 0
    for units in candidates(values, unit_range):
        count += 1
        row_figures = figures(units, fs, fc)
        kept = score(row_figures, exact, fc)
        if kept <= 0:
            continue
        key = (-kept, total_units(units))
        if best is None or key < best[0]:
            best = (key, units, row_figures, kept)
    if best is None:
        raise RuntimeError("no rounded set meets every row")
    _, units, row_figures, kept = best
    return {"units": units, "figures": row_figures, "score": kept, "candidates": count, "exact_margins": exact}


# THIRD-ORDER MODE
# The section integrates in phase 1 with delay-free damping Fs. It takes v2 through P and
# the held input through a delay-free Q0 and a delayed Q1. INT1 is drawn, so G, C and D
# keep their second-order units, and INT2 takes a unit set of its own.
SECTION_BRANCHES = {
    "P": {"from": "v2", "to": "sec", "kind": "delayed", "sample": 2, "transfer": 1, "term": +1},
    "Q0": {"from": "x", "to": "sec", "kind": "delay-free", "sample": 1, "transfer": 1, "term": +1},
    "Q1": {"from": "x", "to": "sec", "kind": "delayed", "sample": 2, "transfer": 1, "term": +1},
    "Fs": {"from": "v3", "to": "sec", "kind": "delay-free", "sample": 1, "transfer": 1, "term": -1},
}
# P on v2a in phase 1 spares INT2 while it integrates, so the search prices that choice too
P_ON_HELD = {"from": "v2", "to": "sec", "kind": "delay-free", "sample": 1, "transfer": 1, "term": +1}
FEEDBACK["sec"] = "Bs"
INT1_UNITS = ("C", "D", "G")
SWITCHED = ("A", "F", "I", "J")   # INT2 units that the mode changes
SECTION_UNITS = ("Bs", "Fs", "P", "Q0", "Q1")
SECTION_RANGE = range(20, 37)   # units in Bs

# search criteria of the third-order rows
CORNER3_CRITERION = 0.003
GAIN3_CRITERION_DB = 0.05
STOP3_AIM_DB = 55.0
ERROR3_LIMIT_PCT = 5.0


def branches3(p_from=None):
    branches = {**BRANCHES, **SECTION_BRANCHES}
    p_from = p_from or P_FROM
    if p_from == "v2a":
        branches["P"] = dict(P_ON_HELD)
    return branches


def section_pole(fs=FS, fc=FC):
    k = prewarp(fs, fc)
    return (1 + k, k - 1)


def denominator3(fs=FS, fc=FC):
    """Quadratic factor of the third-order Butterworth, Q = 1."""
    k = prewarp(fs, fc)
    return (1 + k + k * k, 2 * k * k - 2, 1 - k + k * k)


def h_target3(z, fs=FS, fc=FC):
    k = prewarp(fs, fc)
    b0, b1, b2 = denominator3(fs, fc)
    c0, c1 = section_pole(fs, fc)
    inverse = 1 / np.asarray(z, dtype=complex)
    return k**3 * (1 + inverse) ** 3 / ((b0 + b1 * inverse + b2 * inverse**2) * (c0 + c1 * inverse))


def h_syn3(z, units, branches=None):
    scalar = np.ndim(z) == 0
    result = responses(z, units, branches or branches3())[3]
    return result[0] if scalar else result


def exact3(units, section_feedback, p_from=None, p_units=None, fs=FS, fc=FC):
    """Exact third-order set around INT1's units and INT2's B.

    The quadratic sets A and F, and the section's pole sets Fs. v3 is linear in P, P I, P J,
    Q0 and Q1, and matching H3 leaves one of them free. P is taken where it is given, and
    otherwise I = 0, so that the unswitched branch rests in this mode."""
    k = prewarp(fs, fc)
    b0, b1, b2 = denominator3(fs, fc)
    damping = 1 - b2 / b0
    product = 2 - damping + b1 / b0
    fixed = {name: float(units[name]) for name in (*INT1_UNITS, "B")}
    fixed["A"] = product * fixed["B"] * fixed["D"] / fixed["C"]
    fixed["F"] = damping * fixed["B"]
    fixed["Bs"] = float(section_feedback)
    fixed["Fs"] = fixed["Bs"] * 2 * k / (1 - k)

    z = np.exp(2j * np.pi * np.array([0.01, 0.07, 0.13, 0.21, 0.33, 0.41]))
    branches = branches3(p_from)

    def v3(p, i, j, q0, q1):
        return h_syn3(z, {**fixed, "P": p, "I": i, "J": j, "Q0": q0, "Q1": q1}, branches)

    alone = v3(1, 0, 0, 0, 0)
    columns = np.stack([alone, v3(1, 1, 0, 0, 0) - alone, v3(1, 0, 1, 0, 0) - alone,
                        v3(0, 0, 0, 1, 0) - v3(0, 0, 0, 0, 0), v3(0, 0, 0, 0, 1) - v3(0, 0, 0, 0, 0)], axis=1)
    target = h_target3(z, fs, fc)
    if p_units is None:
        free, value = [0, 1, 0, 0, 0], 0.0
    else:
        free, value = [1, 0, 0, 0, 0], float(p_units)
    matrix = np.vstack([columns.real, columns.imag, [free]])
    right = np.concatenate([target.real, target.imag, [value]])
    p, p_i, p_j, q0, q1 = np.linalg.lstsq(matrix, right, rcond=None)[0]
    return {**fixed, "P": p, "I": p_i / p, "J": p_j / p, "Q0": q0, "Q1": q1}


def corner_frequency3(caps, branches=None, fs=FS):
    def gain(frequency):
        return 20 * np.log10(np.abs(h_syn3(_z(frequency, fs), caps, branches)))

    level = gain(PASSBAND_HZ) - CORNER_DROP_DB
    grid = np.geomspace(2 * PASSBAND_HZ, 0.49 * fs, 400)
    below = np.nonzero(gain(grid) < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    return brentq(lambda f: gain(f) - level, grid[below[0] - 1], grid[below[0]], xtol=1e-6)


def figures3(caps, branches=None, fs=FS, fc=FC):
    corner = corner_frequency3(caps, branches, fs)
    tone = np.exp(2j * np.pi * TONE_BIN / TONE_RECORD)
    target = h_target3(tone, fs, fc)
    return {
        "gain_100k_db": float(20 * np.log10(abs(h_syn3(_z(PASSBAND_HZ, fs), caps, branches)))),
        "f3db_mhz": None if corner is None else corner / 1e6,
        "atten_4m_db": float(-20 * np.log10(abs(h_syn3(_z(STOPBAND_HZ, fs), caps, branches)))),
        "err_546k_pct": float(100 * abs(h_syn3(tone, caps, branches) - target) / abs(target)),
    }


def margins3(row_figures, fc=FC):
    corner = np.asarray(row_figures["f3db_mhz"], dtype=float)
    return {
        "gain_100k_db": GAIN3_CRITERION_DB - np.abs(row_figures["gain_100k_db"]),
        "f3db_mhz": np.where(np.isnan(corner), -np.inf, CORNER3_CRITERION - np.abs(corner * 1e6 / fc - 1)),
        "atten_4m_db": np.asarray(row_figures["atten_4m_db"]) - STOP3_AIM_DB,
        "err_546k_pct": ERROR3_LIMIT_PCT - np.asarray(row_figures["err_546k_pct"]),
    }


def _figures3_batch(caps, branches, fs=FS, fc=FC):
    """figures3 for arrays of candidates, with the corner read off a 1 kHz grid."""
    grid = np.linspace(0.95 * fc, 1.05 * fc, 101)
    tone = TONE_BIN / TONE_RECORD * fs
    frequency = np.concatenate([[PASSBAND_HZ, STOPBAND_HZ, tone], grid])
    caps = {name: np.asarray(value, dtype=float)[:, None] for name, value in caps.items()}
    response = responses(_z(frequency, fs)[None, :], caps, branches)[3]
    level = 20 * np.log10(np.abs(response))
    target = h_target3(np.exp(2j * np.pi * tone / fs), fs, fc)

    above = level[:, 3:] - (level[:, :1] - CORNER_DROP_DB)
    first = np.argmax(above < 0, axis=1)
    found = (above < 0).any(axis=1) & (first > 0)
    rows = np.arange(len(first))
    before, after = above[rows, first - 1], above[rows, first]
    corner = grid[first - 1] + (grid[1] - grid[0]) * before / (before - after)
    return {
        "gain_100k_db": level[:, 0],
        "f3db_mhz": np.where(found, corner / 1e6, np.nan),
        "atten_4m_db": -level[:, 1],
        "err_546k_pct": 100 * np.abs(response[:, 2] - target) / abs(target),
    }


def swing3(caps, branches=None, fs=FS):
    """Largest |v1| and |v2| (v2a counted) per volt of input below fs/2."""
    frequency = np.linspace(0, 0.5 * fs, 501)
    v1, v2, held, _ = responses(_z(frequency, fs), caps, branches or branches3())
    return float(np.abs(v1).max()), float(max(np.abs(v2).max(), np.abs(held).max()))


def search3(units, p_from=None, section_range=SECTION_RANGE, fs=FS, fc=FC):
    """Best rounded third-order set around INT1 and INT2's B: the most kept margin on the worst
    row, then the fewest units. Neither v1 nor v2 may swing more than v1 does in second-order
    mode."""
    branches = branches3(p_from)
    reference = exact3(units, 28, p_from, fs=fs, fc=fc)
    exact = margins3(figures3(reference, branches, fs, fc), fc)
    limit = swing3_second(units, fs)[0] + 1e-9

    # P walks along the exact family, and every other unit takes its three nearest counts
    rows = []
    for size in section_range:
        middle = round(exact3(units, size, p_from, fs=fs, fc=fc)["P"])
        for p_units in range(middle - 2, middle + 3):
            values = exact3(units, size, p_from, p_units, fs, fc)
            near = []
            for name in (*SWITCHED, *SECTION_UNITS):
                if name in ("Bs", "P"):
                    near.append([size if name == "Bs" else p_units])
                else:
                    near.append([round(values[name]) + offset for offset in (-1, 0, 1)])
            rows.extend(itertools.product(*near))
    table = np.array(sorted(row for row in set(rows) if min(row) >= 0), dtype=float)
    names = (*SWITCHED, *SECTION_UNITS)
    caps = {name: table[:, index] for index, name in enumerate(names)}
    caps.update({name: np.full(len(table), float(units[name])) for name in (*INT1_UNITS, "B")})

    found = {key: [] for key in exact}
    for start in range(0, len(table), 20000):
        part = {name: value[start:start + 20000] for name, value in caps.items()}
        for key, value in _figures3_batch(part, branches, fs, fc).items():
            found[key].append(value)
    found = {key: np.concatenate(value) for key, value in found.items()}
    kept = margins3(found, fc)
    share = np.min([kept[key] / exact[key] for key in exact], axis=0)
    total = table[:, :len(SWITCHED)].sum(axis=1) + np.abs(table[:, len(SWITCHED):]).sum(axis=1)

    for index in np.lexsort((total, -share)):
        if share[index] <= 0:
            break
        chosen = {name: int(caps[name][index]) for name in caps}
        first, second = swing3(chosen, branches, fs)
        if max(first, second) > limit:
            continue
        row_figures = figures3(chosen, branches, fs, fc)
        return {"units": chosen, "figures": row_figures, "score": float(share[index]),
                "candidates": len(table), "exact_margins": {key: float(value) for key, value in exact.items()},
                "swing": {"v1": first, "v2": second, "v1_second_order": limit}}
    raise RuntimeError("no rounded third-order set meets every row")


def swing3_second(units, fs=FS):
    frequency = np.linspace(0, 0.5 * fs, 501)
    v1, v2, held = responses(_z(frequency, fs), units)
    return float(np.abs(v1).max()), float(max(np.abs(v2).max(), np.abs(held).max()))


# P takes v2a in phase 1, while INT2 holds, so P's load never slows INT2's integration. The
# search over INT2 and the section together finds whole units for it (see the third-order
# record of the synthesis, which carries the v2 choice beside it).
P_FROM = "v2a"


def third_order(units, fs=FS, fc=FC):
    found = {p_from: search3(units, p_from, fs=fs, fc=fc) for p_from in ("v2a", "v2")}
    chosen = found[P_FROM]
    return {
        "p_from": P_FROM,
        "a": list(denominator3(fs, fc)),
        "pole": list(section_pole(fs, fc)),
        "exact": exact3(units, 28, P_FROM, fs=fs, fc=fc),
        "units": chosen["units"],
        "branches": branch_table(branches3(P_FROM)),
        "figures": chosen["figures"],
        "score": chosen["score"],
        "swing": chosen["swing"],
        "search": {
            "section_range": [min(SECTION_RANGE), max(SECTION_RANGE)],
            "candidates": chosen["candidates"],
            "exact_margins": chosen["exact_margins"],
        },
        "other_choice": {key: found["v2"][key] for key in ("units", "figures", "score")} | {"p_from": "v2"},
    }


def mode_units(units, units3):
    """INT2's units split into those both modes share and those only one mode connects."""
    split = {}
    for name in SWITCHED:
        shared = min(units[name], units3[name])
        split[name] = {"shared": shared, "second": units[name] - shared, "third": units3[name] - shared}
    return split


def synthesis(fs=FS, fc=FC):
    """The whole synthesis. The third-order search takes about half a minute, so a process
    computes it once for each fs and fc."""
    return copy.deepcopy(_synthesis(fs, fc))


@functools.lru_cache(maxsize=None)
def _synthesis(fs, fc):
    found = search(fs, fc)
    third = third_order(found["units"], fs, fc)
    third["mode_units"] = mode_units(found["units"], third["units"])
    return {
        "fs": fs,
        "fc": fc,
        "K": prewarp(fs, fc),
        "a": list(denominator(fs, fc)),
        "normalised": normalised(fs, fc),
        "units": found["units"],
        "branches": branch_table(),
        "figures": found["figures"],
        "score": found["score"],
        "search": {
            "unit_range": [min(UNIT_RANGE), max(UNIT_RANGE)],
            "candidates": found["candidates"],
            "exact_margins": found["exact_margins"],
        },
        "third_order": third,
    }


def load(path=SYNTHESIS_FILE):
    """The synthesis written by the command line, or a fresh one where there is none."""
    path = pathlib.Path(path)
    if path.exists():
        return json.loads(path.read_text())
    return synthesis()


# COMMAND LINE
def _branch_line(name, branch, value, units):
    sampled = "-" if branch["sample"] is None else f"phase {branch['sample']}"
    transferred = "-" if branch["transfer"] is None else f"phase {branch['transfer']}"
    return (f"{name:<7} {branch['from']:<5} {branch['to']:<5} {branch['kind']:<11} {sampled:<8} "
            f"{transferred:<12} {'yes' if branch['crossed'] else 'no':<8} {value:<11.6f} {units}")


def _figure_lines(row):
    return [
        "",
        f"gain at 100 kHz       {row['gain_100k_db']:+.4f} dB",
        f"-3 dB frequency       {row['f3db_mhz']:.5f} MHz",
        f"loss at 4 MHz         {row['atten_4m_db']:.2f} dB",
        f"error at 546.875 kHz  {row['err_546k_pct']:.3f} %",
    ]


def report(result):
    lines = ["branch  from  to    kind        sampled  transferred  crossed  normalised  units"]
    for name, branch in result["branches"].items():
        lines.append(_branch_line(name, branch, result["normalised"][name], result["units"][name]))
    for name in ("B", "D"):
        lines.append(f"{name:<7} feedback of {'int2' if name == 'B' else 'int1':<43} {1.0:<11.6f} {result['units'][name]}")
    lines += _figure_lines(result["figures"])
    lines += [
        f"units a side          {total_units(result['units'])}",
        f"score                 {result['score']:.4f} (least share of the exact set's margin kept, "
        f"{result['search']['candidates']} candidates)",
    ]

    third = result["third_order"]
    lines += ["", f"third-order mode, P from {third['p_from']}",
              "branch  from  to    kind        sampled  transferred  crossed  exact       units"]
    for name, branch in third["branches"].items():
        if branch["to"] != "int1":
            lines.append(_branch_line(name, branch, third["exact"][name], third["units"][name]))
    for name in ("B", "Bs"):
        lines.append(f"{name:<7} feedback of {'int2' if name == 'B' else 'sec':<43} "
                     f"{third['exact'][name]:<11.6f} {third['units'][name]}")
    other = third["other_choice"]
    lines += _figure_lines(third["figures"])
    lines += [
        f"section units a side  {sum(third['units'][name] for name in SECTION_UNITS)}",
        f"peak v1, v2           {third['swing']['v1']:.3f}, {third['swing']['v2']:.3f} of the input "
        f"(v1 {third['swing']['v1_second_order']:.3f} in second-order mode)",
        f"score                 {third['score']:.4f} ({third['search']['candidates']} candidates)",
        f"P from v2 instead     score {other['score']:.4f}, loss at 4 MHz "
        f"{other['figures']['atten_4m_db']:.2f} dB, units {other['units']}",
        "INT2 units by mode    " + ", ".join(
            f"{name} {split['shared']}+{split['second']}/{split['third']}"
            for name, split in third["mode_units"].items()),
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbiq.synth")
    parser.add_argument("--json", type=pathlib.Path, help="write the synthesis to this file")
    arguments = parser.parse_args(argv)

    result = synthesis()
    print(report(result))
    if arguments.json:
        arguments.json.parent.mkdir(parents=True, exist_ok=True)
        arguments.json.write_text(json.dumps(result, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
